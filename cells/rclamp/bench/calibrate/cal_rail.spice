* cal_rail -- calibration sweeps: the rail stepped by a stiff source, 0 -> V in @cal_rail_rise@
* usrail calibrates: trigger dynamics (check of kpf, kp3, cg, cgd, cb against the DC and AC fits)
* One copy per step height (@cal_rail_v1@, @cal_rail_v2@ V): the gate charges through XPF and
* XP3 while the rail is held, and the device turns on.
.include setup.spice
X1  v1 0 @cell@
V1  v1 0 pwl(0 0 @cal_rail_rise@ @cal_rail_v1@)
X2  v2 0 @cell@
V2  v2 0 pwl(0 0 @cal_rail_rise@ @cal_rail_v2@)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
stop after @max_steps@
tran @cal_rail_dt@ @cal_rail_win@ 0 @cal_rail_dt@ uic
let i_1 = -i(v1)
let g_1 = v(x1.vg)
let i_2 = -i(v2)
let g_2 = v(x2.vg)
wrdata cal_rail.txt i_1 g_1 i_2 g_2
echo usrail calibration done: cal_rail
.endc
.end
