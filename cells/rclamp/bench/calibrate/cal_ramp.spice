* cal_ramp -- calibration sweeps: slow supply ramps, 0 -> @cal_ramp_v@ V (transient)
* usrail calibrates: rail capacitance (crail0, crailj, pj, mj)
* Two copies, ramped in @cal_ramp_slow@ and @cal_ramp_fast@: slow enough that VX follows
* the rail within a fraction of inv1's margin (the chain stays in standby), so the
* current is the charge of the rail's capacitance, the detector's among it, plus the
* leakage. Two rates: what scales with the rate is capacitance.
.include setup.spice
Xs  vs 0 @cell@
Vs  vs 0 pwl(0 0 @cal_ramp_slow@ @cal_ramp_v@)
Xf  vf 0 @cell@
Vf  vf 0 pwl(0 0 @cal_ramp_fast@ @cal_ramp_v@ @cal_ramp_slow@ @cal_ramp_v@)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
stop after @max_steps@
tran @cal_ramp_dt@ @cal_ramp_slow@ 0 @cal_ramp_dt@
let i_s = -i(vs)
let i_f = -i(vf)
let v_s = v(vs)
let v_f = v(vf)
wrdata cal_ramp.txt v_s i_s v_f i_f
echo usrail calibration done: cal_ramp
.endc
.end
