* decks case ramp_10us.spice: a 10 us power-up ramp where the brief gives 1 us
* bench_powerup -- clamp current during a slow 0 -> VDD power-up ramp (false-trigger margin)
* usrail measures: i_peak
* The figure is the whole current the clamp cell draws from VDD over a 1u ramp to
* 1.2, the detector's charging current C * dV/dt included.
.include setup.spice

Xdut vdd 0 rclamp_mim
Vdd  vdd 0 pwl(0 0 10u 1.2)

.control
set num_threads=1
* 5 ns steps: within 0.1 % of 1 ns steps on the peak of a microsecond ramp
* a bound by count, not by time: a run that crawls on at ever smaller steps stops here
* and is reported as unfinished (no figure)
stop after 200000
tran 5n 3u
let i_clamp = -i(vdd)
meas tran i_peak max i_clamp
.endc
.end
