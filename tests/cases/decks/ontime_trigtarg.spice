* decks case ontime_trigtarg.spice: a right deck in another form: the on-time from the gate's rise to its fall (trig/targ); it must pass
* bench_on_time -- how long the discharge gate stays on after a fast power edge
* usrail measures: t_on
* Stiff source: VDD stepped 0 -> 1.2 in 10n. The figure integrates the time
* v(VG) > 0.6, so a clamp that never fires reads 0 instead of a failed measurement.
.include setup.spice

Xdut vdd 0 rclamp_mim
Vdd  vdd 0 pwl(0 0 10n 1.2)

.control
set num_threads=1
* 5 ns steps: within 0.1 % of 0.5 ns steps on this microsecond figure
* a bound by count, not by time: a run that crawls on at ever smaller steps stops here
* and is reported as unfinished (no figure)
stop after 200000
tran 5n 3u
let vg_high = v(xdut.vg) gt 0.6
meas tran t_on trig v(xdut.vg) val=0.6 rise=1 targ v(xdut.vg) val=0.6 fall=1
.endc
.end
