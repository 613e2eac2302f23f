* twin/cap_ac -- twin of the drawn MOM's extracted capacitances (mom_c_term, mom_c_vx)
* usrail measures: c_ac_twin
* How it differs from usrail's momcap step: momcap.tcl reads Magic's netlist as text and
* sums the capacitors whose two nodes lie on VX and on VSS (or the substrate). Here
* ngspice solves the extracted network itself: acnets.spice (written by
* tests/xcheck.test) keeps every capacitor and resistor of the extraction, drops every
* device, and holds each net at one of its nodes by a source of its own: VX by Vdrive
* (ac 1), the nets counted (VSS, and the substrate where the sign-off counts it) by 0 V
* sources into one node whose source Vsense is AC ground, every other net by its own AC
* ground. The figure is the current into Vsense at @cv_f@, C = Im(i) / (2 pi f): what
* really flows from VX into the counted nets, through whatever resistors lie between.
* c_drive, all VX drives, must hold it.
* Nodes no source or resistor holds get rshunt's 1 TOhm to ground (a DC path only: at
* @cv_f@ it passes under 1e-7 of the picofarads' current).
.include acnets.spice
.option rshunt=1e12

.control
set num_threads=1
ac lin 1 @cv_f@ @cv_f@
let c_ac_twin = imag(i(vsense))/(2*pi*@cv_f@)
let c_drive = imag(-i(vdrive))/(2*pi*@cv_f@)
print c_ac_twin
print c_drive
.endc
.end
