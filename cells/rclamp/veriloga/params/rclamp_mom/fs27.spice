* rclamp_mom behavioural view at fs27 (fet fs rc ll temp 27 rcx hrlc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.0041, discharge I-V 0.051, pf 0.12, p3 0.12, n2 0.041, p2 0.041, dn 0.14, detector C-V 0.0013, gate C-V 0.01, rail C-V 0.084, current on the stiff rail steps 0.045, trip_shift 0.106, rc_ratio 1.01, kp2_scale 0.817, gate at half of a 1.8 V step 0.291 ns, gate at half of a 2.7 V step 0.2 ns
* tcleak from: fs85
* usrail calibration: cell rclamp_mom corner fs27 fitted_on 8bef7faff0108e6c-1493 model ce1e6e7f8738d299-306b
.model rclamp_mom_fs27 rclamp_beh
+ ileak=7.81114e-11 vref=1.2 vdibl=1.63949 tref=27 tcleak=0.064869
+ rdet=84785.3 cdet=2.32702e-12 cdet_low=2.44888e-12 vcdet=0.412511 wcdet=0.113174
+ crail0=7.34349e-14 crailj=2.06554e-12 pj=0.3 mj=0.2 vtrip=0.442091
+ vtrip0=0.0190481 vsw=0.0347946 rtrip=0.847457 von=0.03 kpf=0.00925072
+ vtpf=0.849542 apf=1.63247 wpf=0.0842621 vspf=0.01 vs1pf=0.776074
+ kp3=0.00741014 vtp3=0.84886 ap3=1.63823 wp3=0.0845114 vsp3=0.01
+ vs1p3=0.75055 kn3=1.32326e-05 vtn3=0.675958 an3=1.41996 wn3=0.0607505
+ vsn3=0.119205 vs1n3=0.349091 kbl=7.5201e-06 vtbl=0.460289 abl=2.60442
+ kn2=0.00378632 vtn2=0.943268 an2=0.976352 wn2=0.0599406 vsn2=0.229125
+ vs1n2=0.383696 kp2=3.05766e-06 vtp2=0.873867 ap2=1.90523 wp2=0.095253
+ vsp2=0.0307367 vs1p2=0.441792 cbd=1.23638e-13 cbs=6.7758e-14 cg=3.95176e-12
+ cg_low=2.28838e-12 vcg=0.565993 wcg=0.086723 cgd=7.62135e-13 rg=45.3502
+ kd=0.743067 vtd=0.743561 alpha=1.56278 wd=0.0602531 vdsat0=0.01
+ vdsat1=1.61443 lambda=0.00054312 dibl=0.0217058 rwire=0.285455
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mom VDD VSS
Nclamp VDD VSS VG rclamp_mom_fs27
.ends rclamp_mom
