* rclamp_mom behavioural view at ff85 (fet ff rc hh temp 85 rcx hrhc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.0037, discharge I-V 0.046, pf 0.13, p3 0.13, n2 0.033, p2 0.16, dn 0.048, detector C-V 0.00073, gate C-V 0.004, rail C-V 0.26, current on the stiff rail steps 0.041, trip_shift 0.0425, rc_ratio 1.01, kp2_scale 0.852, gate at half of a 1.8 V step 0.32 ns, gate at half of a 2.7 V step 0.217 ns
* tcleak from: ff27
* usrail calibration: cell rclamp_mom corner ff85 fitted_on ba351365debc8d4c-1493 model ce1e6e7f8738d299-306b
.model rclamp_mom_ff85 rclamp_beh
+ ileak=9.79723e-09 vref=1.2 vdibl=1.91536 tref=85 tcleak=0.0598908
+ rdet=98220.6 cdet=2.78285e-12 cdet_low=2.90337e-12 vcdet=0.478077 wcdet=0.133494
+ crail0=1.29377e-12 crailj=6.14589e-13 pj=0.3 mj=0.7 vtrip=0.43448
+ vtrip0=-0.0107909 vsw=0.0440277 rtrip=0.291647 von=0.03 kpf=0.00778979
+ vtpf=0.744483 apf=1.71454 wpf=0.0938431 vspf=0.01 vs1pf=0.724035
+ kp3=0.00624917 vtp3=0.743992 ap3=1.71952 wp3=0.0940734 vsp3=0.01
+ vs1p3=0.702847 kn3=1.26716e-05 vtn3=0.567032 an3=1.51682 wn3=0.0730842
+ vsn3=0.0813478 vs1n3=0.441376 kbl=7.38166e-06 vtbl=0.433651 abl=2.01958
+ kn2=0.00387828 vtn2=0.870475 an2=0.959677 wn2=0.0776193 vsn2=0.231363
+ vs1n2=0.408115 kp2=2.41965e-06 vtp2=0.76004 ap2=2.11148 wp2=0.0930633
+ vsp2=0.0196503 vs1p2=0.450396 cbd=1.50472e-13 cbs=9.07559e-14 cg=4.26453e-12
+ cg_low=2.61372e-12 vcg=0.466341 wcg=0.112309 cgd=9.20822e-13 rg=44.6074
+ kd=0.675864 vtd=0.691767 alpha=1.44258 wd=0.0678137 vdsat0=0.0862858
+ vdsat1=1.26004 lambda=0.000493309 dibl=0.0217526 rwire=0.285455
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mom VDD VSS
Nclamp VDD VSS VG rclamp_mom_ff85
.ends rclamp_mom
