* cal_cap -- calibration sweeps: small-signal capacitance at each node (AC, @cal_f@)
* usrail calibrates: capacitances (cg C-V, cgd, cbd, cbs, the detector's C-V, rdet)
* Copies of the cell, each with one node driven (DC bias plus 1 V AC), the others held:
*   Xg  VG driven, VDD at @vdd@, VX and B tied to VDD: the discharge gate (cg + cgd)
*   Xm  VDD driven, VG held at 0, VX and B tied to VDD: the gate-drain coupling, read
*       at the VG source (cgd)
*   Xb  B driven, VX tied to VDD: B's capacitance (XCB, wiring, XP3/XN3 gates)
*   Xn  VDD driven, B held at its DC level: B's coupling to VDD (cbd), read at B's source
*   Xx  VX driven, VDD at @vdd@: the detector with its loads (inv1, XPF gates) and R
.include setup.spice
Vdd  vdd 0 dc @vdd@
Vs   vs 0 dc 0

Xg   vdd 0 @cell@
Vgx  vdd xg.vx dc 0
Vgb  vdd xg.b dc 0
Vgg  xg.vg 0 dc 0 ac 1

Vmd  vm 0 dc 0 ac 1
Xm   vm 0 @cell@
Vmx  vm xm.vx dc 0
Vmb  vm xm.b dc 0
Vmg  xm.vg 0 dc 0

Xb   vdd 0 @cell@
Vbx  vdd xb.vx dc 0
Vbb  xb.b 0 dc @vdd@ ac 1

Vnd  vn 0 dc 0 ac 1
Xn   vn 0 @cell@
Vnx  vn xn.vx dc 0
Vnb  xn.b 0 dc 0

Xx   vdd 0 @cell@
Vxx  xx.vx 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let w = 2 * pi * @cal_f@
* the detector's R: VX held at 0, its DC current from the rail
op
let i_r = -i(vxx)
print i_r
echo usrail figure i_r = $&i_r
foreach v @cal_cap_v@
  alter vgg dc = $v
  alter vmd dc = $v
  alter vxx dc = $v
  alter vbb dc = $v
  alter vnd dc = $v
  alter vnb dc = $v
  ac lin 1 @cal_f@ @cal_f@
  let c_g = -imag(i(vgg)) / w
  let c_m = imag(i(vmg)) / w
  let c_b = -imag(i(vbb)) / w
  let c_n = imag(i(vnb)) / w
  let c_x = -imag(i(vxx)) / w
  echo usrail cap v = $v c_g = $&c_g c_m = $&c_m c_b = $&c_b c_n = $&c_n c_x = $&c_x
end
echo usrail calibration done: cal_cap
.endc
.end
