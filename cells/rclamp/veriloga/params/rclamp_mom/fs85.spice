* rclamp_mom behavioural view at fs85 (fet fs rc ll temp 85 rcx hrlc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.0016, discharge I-V 0.047, pf 0.13, p3 0.13, n2 0.034, p2 0.018, dn 0.097, detector C-V 0.0041, gate C-V 0.0067, rail C-V 0.099, current on the stiff rail steps 0.038, trip_shift 0.0617, rc_ratio 1.02, kp2_scale 0.814, gate at half of a 1.8 V step 0.28 ns, gate at half of a 2.7 V step 0.202 ns
* tcleak from: fs27
* usrail calibration: cell rclamp_mom corner fs85 fitted_on 7e2271f2ea478e10-1493 model ce1e6e7f8738d299-306b
.model rclamp_mom_fs85 rclamp_beh
+ ileak=3.36282e-09 vref=1.2 vdibl=2.20719 tref=85 tcleak=0.064869
+ rdet=74177.1 cdet=2.32787e-12 cdet_low=2.43183e-12 vcdet=0.682937 wcdet=0.0524336
+ crail0=1.16456e-12 crailj=9.99719e-13 pj=0.3 mj=0.7 vtrip=0.395137
+ vtrip0=0.0959018 vsw=0.0358342 rtrip=0.472401 von=0.03 kpf=0.00771626
+ vtpf=0.715666 apf=1.70878 wpf=0.0939058 vspf=0.01 vs1pf=0.723522
+ kp3=0.00618903 vtp3=0.715225 ap3=1.71322 wp3=0.0941139 vsp3=0.01
+ vs1p3=0.701314 kn3=1.098e-05 vtn3=0.641135 an3=1.43322 wn3=0.0697223
+ vsn3=0.112783 vs1n3=0.385917 kbl=6.12001e-06 vtbl=0.444229 abl=2.33426
+ kn2=0.00342932 vtn2=0.919769 an2=0.985453 wn2=0.0698807 vsn2=0.22181
+ vs1n2=0.402982 kp2=2.52287e-06 vtp2=0.792409 ap2=1.87842 wp2=0.104191
+ vsp2=0.0324269 vs1p2=0.44211 cbd=1.22071e-13 cbs=7.79951e-14 cg=3.97862e-12
+ cg_low=2.3028e-12 vcg=0.52241 wcg=0.111282 cgd=7.49001e-13 rg=45.4592
+ kd=0.626874 vtd=0.732729 alpha=1.46034 wd=0.0678692 vdsat0=0.0813209
+ vdsat1=1.30539 lambda=0.0087613 dibl=0.0212968 rwire=0.285455
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mom VDD VSS
Nclamp VDD VSS VG rclamp_mom_fs85
.ends rclamp_mom
