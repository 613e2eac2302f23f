* cal_leak -- calibration sweep: standby current from 1.1 x VDD down to 0 (DC)
* usrail calibrates: leakage (ileak, vdibl)
* Downwards: the first point is an operating point of its own at the top, as the leakage
* bench's, and each next one starts from the standby state above it (swept upwards from
* 0 the chain passes a few hundred mV where its inverters have no gain, and at -40 C the
* sweep carried a state with 1.7x the standby current up to 1.2 V).
.include setup.spice
* as bench_leakage: the devices' own current, not ngspice's default gmin
.option gmin=1e-15
Xdut vdd 0 @cell@
Vdd  vdd 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdd @cal_vmax_leak@ 0 -@cal_dv_leak@
let i_supply = -i(vdd)
wrdata cal_leak.txt i_supply
echo usrail calibration done: cal_leak
.endc
.end
