* cal_step -- calibration sweep: the detector's trigger and release after a @step@ step
* usrail calibrates: detector and release (cdet scale, ip2)
* VDD stepped 0 -> @vdd@ in @step@ by a stiff source, as the on-time bench does; the
* detector node, the chain and the gate are recorded.
.include setup.spice
Xdut vdd 0 @cell@
Vdd  vdd 0 pwl(0 0 @step@ @vdd@)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
stop after @max_steps@
tran @cal_step_dt@ @ontime_win@ 0 @cal_step_dt@
let v_x = v(xdut.vx)
let v_a = v(xdut.a)
let v_b = v(xdut.b)
let v_g = v(xdut.vg)
let i_s = -i(vdd)
wrdata cal_step.txt v_x v_a v_b v_g i_s
echo usrail calibration done: cal_step
.endc
.end
