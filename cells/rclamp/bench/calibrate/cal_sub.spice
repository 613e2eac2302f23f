* cal_sub -- calibration sweeps: the chain's pull-ups near their threshold (DC)
* usrail calibrates: trigger (the subthreshold ends of XPF, XP3, XP2 and XN3)
* On a slow power-up VX and B lag the rail by a few hundred mV: XPF and XP3 then conduct
* in subthreshold into VG, and XP2 turns on as the rail passes its threshold. Three
* copies, swept over the supply (outer) and the lag vs (inner), VG held at 0:
*   Xs1  XPF: VX at VDD - vs, B tied to VDD (XP3 off)
*   Xs2  XP3: B at VDD - vs, VX tied to VDD (XPF off)
*   Xs3  XP2: VX tied to VDD (A low: XP2 at full gate drive), B at vs
*   Xs4  XN3: B at vs, VG tied to VDD (XP3 without drain voltage), VX tied to VDD; the
*        bleed XNB (gate VG = VDD) adds its own current at every vs
*   Xs5  inv1's transfer at low supplies: VX at VDD - vs, VG held at 0, A and B free
.include setup.spice
Vdd  vdd 0 dc 1.2
Vs   vs 0 dc 0

Xs1  vdd 0 @cell@
B1x  b1x 0 v = v(vdd) - v(vs)
V1x  b1x xs1.vx dc 0
V1b  vdd xs1.b dc 0
V1g  xs1.vg 0 dc 0

Xs4  vdd 0 @cell@
V4x  vdd xs4.vx dc 0
E4b  e4b 0 vs 0 1
V4b  e4b xs4.b dc 0
V4g  vdd xs4.vg dc 0

Xs5  vdd 0 @cell@
B5x  b5x 0 v = v(vdd) - v(vs)
V5x  b5x xs5.vx dc 0
V5g  xs5.vg 0 dc 0

Xs2  vdd 0 @cell@
V2x  vdd xs2.vx dc 0
B2b  b2b 0 v = v(vdd) - v(vs)
V2b  b2b xs2.b dc 0
V2g  xs2.vg 0 dc 0

Xs3  vdd 0 @cell@
V3x  vdd xs3.vx dc 0
E3b  e3b 0 vs 0 1
V3b  e3b xs3.b dc 0
V3g  xs3.vg 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vs @cal_sub_v@ vdd @cal_sub_vdd@
* the pull-up's current out of VG (into the holding source), XP2's into B, the
* pull-downs' out of the rail into VG
let i_pf = i(v1g)
let i_p3 = i(v2g)
let i_p2 = -i(v3b)
let i_n3 = i(v4g)
let v_a = v(xs5.a)
wrdata cal_sub.txt i_pf i_p3 i_p2 i_n3 v_a
echo usrail calibration done: cal_sub
.endc
.end
