* twin/bench_on_time -- twin of bench_on_time (t_on): how long the discharge gate stays
* above @vg_on@ after a fast power edge, formulated another way
* usrail measures: t_on_twin
* How it differs from the sign-off bench:
*  - the edge is a PULSE source (0 -> @vdd@ in @step@, then held), not a PWL source;
*  - the figure is the time between VG's rising crossing of @vg_on@ and its falling
*    crossing (trig/targ, interpolated), not the integral of a v(VG) > @vg_on@ flag;
*    a clamp that never fires, or never lets go within the run, has no figure here.
* Same 5 ns steps and 3 us window: the crossings are interpolated, the flag's integral
* is not.
.include setup.spice

Xdut vdd 0 @cell@
Vdd  vdd 0 pulse(0 @vdd@ 0 @step@ @step@ 1 2)

.control
set num_threads=1
stop after @max_steps@
tran 5n 3u
meas tran t_on_twin trig v(xdut.vg) val=@vg_on@ rise=1 targ v(xdut.vg) val=@vg_on@ fall=1
.endc
.end
