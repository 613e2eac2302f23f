* rclamp_mim behavioural view at ff85 (fet ff rc hh temp 85 rcx hrhc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.0037, discharge I-V 0.051, pf 0.13, p3 0.13, n2 0.037, p2 0.16, dn 0.046, detector C-V 0.0022, gate C-V 0.004, rail C-V 0.24, current on the stiff rail steps 0.044, trip_shift 0.0522, rc_ratio 1.02, kp2_scale 0.823, gate at half of a 1.8 V step 0.332 ns, gate at half of a 2.7 V step 0.226 ns
* tcleak from: none: no other temperature of this FET section calibrated
* usrail calibration: cell rclamp_mim corner ff85 fitted_on a67b6940f031253f-1399 model e409e615e78c2e39-2e53
.model rclamp_mim_ff85 rclamp_beh
+ ileak=9.79671e-09 vref=1.2 vdibl=1.91542 tref=85 tcleak=0
+ rdet=98221.4 cdet=2.58894e-12 cdet_low=2.71241e-12 vcdet=0.530192 wcdet=0.157617
+ crail0=0 crailj=2.43449e-12 pj=1.2 mj=0.35 vtrip=0.427623
+ vtrip0=-0.00209329 vsw=0.0440312 rtrip=0.35342 von=0.03 kpf=0.00813855
+ vtpf=0.758147 apf=1.65266 wpf=0.0917428 vspf=0.01 vs1pf=0.729076
+ kp3=0.00652734 vtp3=0.757542 ap3=1.65836 wp3=0.0920111 vsp3=0.01
+ vs1p3=0.708072 kn3=1.23918e-05 vtn3=0.565483 an3=1.52613 wn3=0.0739016
+ vsn3=0.0649809 vs1n3=0.441879 kbl=7.18043e-06 vtbl=0.436288 abl=1.98448
+ kn2=0.00377597 vtn2=0.855166 an2=0.991259 wn2=0.0773611 vsn2=0.19676
+ vs1n2=0.42873 kp2=2.29196e-06 vtp2=0.767337 ap2=2.05069 wp2=0.091776
+ vsp2=0.0248755 vs1p2=0.422514 cbd=1.49385e-13 cbs=9.38544e-14 cg=4.27812e-12
+ cg_low=2.62698e-12 vcg=0.466387 wcg=0.11235 cgd=9.07602e-13 rg=46.8125
+ kd=0.585129 vtd=0.628174 alpha=1.57084 vdsat0=0.01 vdsat1=1.22095
+ lambda=0.00671821 dibl=0.0235075 rwire=0.283806
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mim VDD VSS
Nclamp VDD VSS VG rclamp_mim_ff85
.ends rclamp_mim
