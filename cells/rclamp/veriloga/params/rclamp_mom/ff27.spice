* rclamp_mom behavioural view at ff27 (fet ff rc hh temp 27 rcx hrhc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.004, discharge I-V 0.055, pf 0.12, p3 0.12, n2 0.04, p2 0.064, dn 0.069, detector C-V 0.0012, gate C-V 0.0064, rail C-V 0.069, current on the stiff rail steps 0.048, trip_shift 0.0749, rc_ratio 1.01, kp2_scale 0.854, gate at half of a 1.8 V step 0.339 ns, gate at half of a 2.7 V step 0.216 ns
* tcleak from: ff85
* usrail calibration: cell rclamp_mom corner ff27 fitted_on 9377e8f2dbf78d2d-1493 model ce1e6e7f8738d299-306b
.model rclamp_mom_ff27 rclamp_beh
+ ileak=3.03746e-10 vref=1.2 vdibl=1.51957 tref=27 tcleak=0.0598908
+ rdet=114571 cdet=2.78403e-12 cdet_low=2.90231e-12 vcdet=0.377813 wcdet=0.106966
+ crail0=1.32471e-12 crailj=8.34953e-13 pj=0.3 mj=0.65 vtrip=0.438965
+ vtrip0=-0.0327471 vsw=0.0328015 rtrip=0.495387 von=0.03 kpf=0.00935219
+ vtpf=0.879909 apf=1.63499 wpf=0.0841052 vspf=0.01 vs1pf=0.780806
+ kp3=0.00749462 vtp3=0.879243 ap3=1.64111 wp3=0.0843741 vsp3=0.01
+ vs1p3=0.756656 kn3=1.54608e-05 vtn3=0.603306 an3=1.51763 wn3=0.0652792
+ vsn3=0.0829691 vs1n3=0.41518 kbl=9.08619e-06 vtbl=0.452888 abl=2.20207
+ kn2=0.00424687 vtn2=0.895019 an2=0.942568 wn2=0.0679241 vsn2=0.242938
+ vs1n2=0.385243 kp2=3.35903e-06 vtp2=0.902029 ap2=1.95015 wp2=0.0935316
+ vsp2=0.0308592 vs1p2=0.442538 cbd=1.5207e-13 cbs=8.2368e-14 cg=4.25123e-12
+ cg_low=2.60538e-12 vcg=0.509226 wcg=0.0906713 cgd=9.21358e-13 rg=44.6394
+ kd=0.758378 vtd=0.701877 alpha=1.52451 wd=0.0593487 vdsat0=0.0269965
+ vdsat1=1.47642 lambda=0.00622572 dibl=0.0223097 rwire=0.285455
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mom VDD VSS
Nclamp VDD VSS VG rclamp_mom_ff27
.ends rclamp_mom
