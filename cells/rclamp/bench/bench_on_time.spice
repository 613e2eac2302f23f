* bench_on_time -- how long the discharge gate stays on after a fast power edge
* usrail measures: t_on
* Stiff source: VDD stepped 0 -> @vdd@ in @step@. The figure integrates the time
* v(VG) > @vg_on@, so a clamp that never fires reads 0 instead of a failed measurement.
.include setup.spice

Xdut vdd 0 @cell@
Vdd  vdd 0 pwl(0 0 @step@ @vdd@)

.control
set num_threads=1
* 5 ns steps: within 0.1 % of 0.5 ns steps on this microsecond figure
* a bound by count, not by time: a run that crawls on at ever smaller steps stops here
* and is reported as unfinished (no figure)
stop after @max_steps@
tran 5n @ontime_win@
let vg_high = v(xdut.vg) gt @vg_on@
meas tran t_on integ vg_high from=0 to=@ontime_win@
.endc
.end
