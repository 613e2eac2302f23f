* bench_powerup -- clamp current during a slow 0 -> VDD power-up ramp (false-trigger margin)
* usrail measures: i_peak
* The figure is the whole current the clamp cell draws from VDD over a @ramp@ ramp to
* @vdd@, the detector's charging current C * dV/dt included.
.include setup.spice

Xdut vdd 0 @cell@
Vdd  vdd 0 pwl(0 0 @ramp@ @vdd@)

.control
set num_threads=1
* 5 ns steps: within 0.1 % of 1 ns steps on the peak of a microsecond ramp
* a bound by count, not by time: a run that crawls on at ever smaller steps stops here
* and is reported as unfinished (no figure)
stop after @max_steps@
tran 5n @powerup_win@
let i_clamp = -i(vdd)
meas tran i_peak max i_clamp
.endc
.end
