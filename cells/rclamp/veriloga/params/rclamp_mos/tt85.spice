* rclamp_mos behavioural view at tt85 (fet tt rc tt temp 85 rcx nom): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.0026, discharge I-V 0.046, pf 0.12, p3 0.12, n2 0.031, p2 0.061, dn 0.06, detector C-V 0.0073, gate C-V 0.006, rail C-V 0.15, current on the stiff rail steps 0.045, trip_shift 0.0676, rc_ratio 1.03, kp2_scale 0.801, gate at half of a 1.8 V step 0.413 ns, gate at half of a 2.7 V step 0.265 ns
* tcleak from: tt27
* usrail calibration: cell rclamp_mos corner tt85 fitted_on b2280b386f1e419c-13f3 model ce1e6e7f8738d299-306b
.model rclamp_mos_tt85 rclamp_beh
+ ileak=6.71705e-09 vref=1.2 vdibl=2.10132 tref=85 tcleak=0.0611782
+ rdet=86273.2 cdet=3.1091e-12 cdet_low=1.0431e-12 vcdet=0.379074 wcdet=0.141617
+ crail0=1.30982e-12 crailj=6.00984e-13 pj=0.3 mj=0.7 vtrip=0.429376
+ vtrip0=0.000399455 vsw=0.0403801 rtrip=0.480134 von=0.03 kpf=0.00763647
+ vtpf=0.768944 apf=1.74379 wpf=0.0942188 vspf=0.01 vs1pf=0.652397
+ kp3=0.00612121 vtp3=0.768656 ap3=1.74701 wp3=0.0943689 vsp3=0.0100001
+ vs1p3=0.63974 kn3=1.10397e-05 vtn3=0.594043 an3=1.4832 wn3=0.0732252
+ vsn3=0.0889419 vs1n3=0.408211 kbl=6.46067e-06 vtbl=0.439598 abl=2.09808
+ kn2=0.00360598 vtn2=0.885812 an2=0.976509 wn2=0.0747243 vsn2=0.219757
+ vs1n2=0.352276 kp2=2.3013e-06 vtp2=0.827052 ap2=1.90515 wp2=0.0996217
+ vsp2=0.0387296 vs1p2=0.414518 cbd=1.3329e-13 cbs=7.695e-14 cg=4.13354e-12
+ cg_low=2.36663e-12 vcg=0.494847 wcg=0.118818 cgd=7.87035e-13 rg=36.8555
+ kd=0.607633 vtd=0.701092 alpha=1.42163 wd=0.0665304 vdsat0=0.0833813
+ vdsat1=1.25707 lambda=0.0457255 dibl=0.0183779 rwire=0.197487
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mos VDD VSS
Nclamp VDD VSS VG rclamp_mos_tt85
.ends rclamp_mos
