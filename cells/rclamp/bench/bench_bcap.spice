* bench_bcap -- the capacitance from the chain's middle node B to VSS
* usrail measures: c_b_vss
* B (xdut.b: the gate of inv3, the node the power-up false trigger rests on) is held at
* its standby level @vdd@ V by a source that adds a small AC signal, the supply at @vdd@.
* The AC current that leaves the cell through VSS (ground) is the current of both
* sources together, B's capacitance to VDD returning through the supply: so
* C(B-VSS) = Im(-(i(vb) + i(vdd))) / (2 pi f), wiring and devices (XN2's drain, XN3's
* gate) alike. At @cap_f@ Hz inv3's small-signal gain on VG (XP3 off, XN3 holding VG at
* 0) adds under 0.1 %.
.include setup.spice

Xdut vdd 0 @cell@
Vdd  vdd 0 dc @vdd@
Vb   xdut.b 0 dc @vdd@ ac 1

.control
set num_threads=1
ac lin 1 @cap_f@ @cap_f@
let c_b_vss = imag(-(i(vb) + i(vdd))) / (2*pi*@cap_f@)
print c_b_vss
.endc
.end
