* cal_iv -- calibration sweep: the discharge device's I-V, gate forced (DC)
* usrail calibrates: discharge (kd, vtd, alpha, wd, vdsat0, vdsat1, lambda, dibl)
* VG is forced from the bench; VX is tied to VDD, so the chain stays in standby (A low,
* B high: XP3 and XPF off) and the port current is the discharge device's, behind its
* wiring, plus the standby leakage. Two sweeps: the device on (gate from 0.6 V), and near
* its threshold (gate 0 to 0.6 V, drain to 1.5 V: a power-up lifts VG to about 0.2 V by
* coupling, where 2400 um conduct microamperes at 85 C).
.include setup.spice
Xdut vdd 0 @cell@
Vdd  vdd 0 dc 0
Vxf  vdd xdut.vx dc 0
Vgf  xdut.vg 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdd @cal_iv_vd@ vgf @cal_iv_vg@
let i_port = -i(vdd) - i(vxf)
wrdata cal_iv.txt i_port
dc vdd @cal_ivs_vd@ vgf @cal_ivs_vg@
let i_port = -i(vdd) - i(vxf)
wrdata cal_iv_sub.txt i_port
echo usrail calibration done: cal_iv
.endc
.end
