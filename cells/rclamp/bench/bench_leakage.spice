* bench_leakage -- standby current drawn from VDD at 1.2 V DC
* usrail feeds: leak_standby
* setup.spice (written by usrail per run) loads the corner, temperature and the DUT view.
.include setup.spice

Xdut vdd 0 rclamp
Vdd  vdd 0 dc 1.2

.control
set num_threads=1
* a short sweep around 1.2 V: .meas needs an interval to find a point in
dc Vdd 1.1 1.3 0.1
* total current out of the supply into the clamp, all paths included
let i_clamp = -i(Vdd)
meas dc leak_standby find i_clamp at=1.2
.endc
.end
