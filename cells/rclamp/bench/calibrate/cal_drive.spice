* cal_drive -- calibration sweeps: what drives the discharge gate and the chain (DC)
* usrail calibrates: trigger (vtrip, kpf, kp3, kn3, kbl, kn2, ip2, vtn, vtp)
* Five copies of the cell, each with its inner nodes forced to one state, swept over
* the supply (outer) and the forced node (inner):
*   Xpf  XPF alone into VG: VX at 0 (event), B tied to VDD (XP3 off; XN3 on, weak)
*   Xp3  XP3 alone into VG: VX tied to VDD (XPF off), B at 0 (XN3 off)
*   Xdn  the pull-downs of VG: VX and B tied to VDD (XN3 on, XNB by VG)
*   Xn2  XN2 pulling B: VX at 0 (A high), B forced, VG held at 0
*   Xp2  XP2 charging B: VX tied to VDD (A low), B forced
*   Xa   inv1's transfer: VX forced, A and B free, VG held at 0
* VG is held at 0 wherever the chain would otherwise turn the discharge device on: its
* amperes through the wiring would lift the cell's inner VSS under the forced nodes.
* Each copy's forced node follows the swept source vs (the fraction fs of its own rail
* for the supply-relative ones) through a VCVS, with a 0 V source in series to read its
* current.
.include setup.spice
Vdd  vdd 0 dc 1.2
Vs   vs 0 dc 0

Xpf  vdd 0 @cell@
Vpfx xpf.vx 0 dc 0
Vpfb vdd xpf.b dc 0
Epf  epf 0 vs 0 1
Vpfg epf xpf.vg dc 0

Xp3  vdd 0 @cell@
Vp3x vdd xp3.vx dc 0
Vp3b xp3.b 0 dc 0
Ep3  ep3 0 vs 0 1
Vp3g ep3 xp3.vg dc 0

Xdn  vdd 0 @cell@
Vdnx vdd xdn.vx dc 0
Vdnb vdd xdn.b dc 0
Edn  edn 0 vs 0 1
Vdng edn xdn.vg dc 0

Xn2  vdd 0 @cell@
Vn2x xn2.vx 0 dc 0
Vn2g xn2.vg 0 dc 0
En2  en2 0 vs 0 1
Vn2b en2 xn2.b dc 0

Xp2  vdd 0 @cell@
Vp2x vdd xp2.vx dc 0
Ep2  ep2 0 vs 0 1
Vp2b ep2 xp2.b dc 0

Xa   vdd 0 @cell@
Vag  xa.vg 0 dc 0
Ea   ea 0 vs 0 1
Vax  ea xa.vx dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vs @cal_drive_v@ vdd @cal_drive_vdd@
* current into the forced node from its source (out of the cell at that node)
let i_pf = i(vpfg)
let i_p3 = i(vp3g)
let i_dn = i(vdng)
let i_n2 = i(vn2b)
let i_p2 = i(vp2b)
let v_a = v(xa.a)
wrdata cal_drive.txt i_pf i_p3 i_dn i_n2 i_p2 v_a
echo usrail calibration done: cal_drive
.endc
.end
