* rclamp_mom behavioural view at ss85 (fet ss rc ll temp 85 rcx hrlc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.0023, discharge I-V 0.044, pf 0.12, p3 0.12, n2 0.031, p2 0.039, dn 0.079, detector C-V 0.0011, gate C-V 0.0061, rail C-V 0.081, current on the stiff rail steps 0.039, trip_shift 0.0843, rc_ratio 1.01, kp2_scale 0.83, gate at half of a 1.8 V step 0.343 ns, gate at half of a 2.7 V step 0.221 ns
* tcleak from: ss27
* usrail calibration: cell rclamp_mom corner ss85 fitted_on ca6b23afe4fc8da3-1493 model ce1e6e7f8738d299-306b
.model rclamp_mom_ss85 rclamp_beh
+ ileak=4.59565e-09 vref=1.2 vdibl=2.32505 tref=85 tcleak=0.0627648
+ rdet=74177.1 cdet=2.3263e-12 cdet_low=2.4455e-12 vcdet=0.421825 wcdet=0.126903
+ crail0=1.17172e-12 crailj=9.99425e-13 pj=0.3 mj=0.7 vtrip=0.428592
+ vtrip0=0.00752361 vsw=0.0375196 rtrip=0.672856 von=0.03 kpf=0.00707793
+ vtpf=0.793125 apf=1.73658 wpf=0.0928366 vspf=0.01 vs1pf=0.703872
+ kp3=0.00567005 vtp3=0.792472 ap3=1.74195 wp3=0.0930672 vsp3=0.01
+ vs1p3=0.683634 kn3=9.83614e-06 vtn3=0.618046 an3=1.44826 wn3=0.0711877
+ vsn3=0.105335 vs1n3=0.398545 kbl=5.71474e-06 vtbl=0.442861 abl=2.20547
+ kn2=0.00319556 vtn2=0.902869 an2=0.99472 wn2=0.0729027 vsn2=0.205827
+ vs1n2=0.405826 kp2=2.28898e-06 vtp2=0.852835 ap2=1.88045 wp2=0.103547
+ vsp2=0.0351403 vs1p2=0.44103 cbd=1.22725e-13 cbs=6.7908e-14 cg=3.96797e-12
+ cg_low=2.24987e-12 vcg=0.502148 wcg=0.112483 cgd=7.34465e-13 rg=47.4007
+ kd=0.580896 vtd=0.710746 alpha=1.43962 wd=0.0669951 vdsat0=0.081291
+ vdsat1=1.23292 lambda=0.0252425 dibl=0.0182998 rwire=0.285455
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mom VDD VSS
Nclamp VDD VSS VG rclamp_mom_ss85
.ends rclamp_mom
