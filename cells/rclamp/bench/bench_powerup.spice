* bench_powerup -- clamp current during a 1 us 0 -> 1.2 V power-up ramp (false-trigger margin)
* usrail feeds: powerup_peak_i
* The figure is the whole current the clamp cell draws from VDD, detector charging
* current (C * dV/dt = 2.4 uA) included.
.include setup.spice

Xdut vdd 0 rclamp
Vdd  vdd 0 pwl(0 0 1u 1.2)

.control
set num_threads=1
tran 1n 3u 0 2n
let i_clamp = -i(Vdd)
meas tran powerup_peak_i max i_clamp
.endc
.end
