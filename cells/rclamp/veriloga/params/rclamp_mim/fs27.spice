* rclamp_mim behavioural view at fs27 (fet fs rc ll temp 27 rcx hrlc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.0038, discharge I-V 0.064, pf 0.12, p3 0.12, n2 0.041, p2 0.041, dn 0.14, detector C-V 0.0016, gate C-V 0.01, rail C-V 0.087, current on the stiff rail steps 0.1, trip_shift 0.121, rc_ratio 1.02, kp2_scale 0.788, gate at half of a 1.8 V step 0.312 ns, gate at half of a 2.7 V step 0.211 ns
* tcleak from: fs85
* usrail calibration: cell rclamp_mim corner fs27 fitted_on 97a1058a0194265f-1399 model ce1e6e7f8738d299-306b
.model rclamp_mim_fs27 rclamp_beh
+ ileak=7.77031e-11 vref=1.2 vdibl=1.64641 tref=27 tcleak=0.064955
+ rdet=84785.9 cdet=1.94518e-12 cdet_low=2.06703e-12 vcdet=0.412619 wcdet=0.113117
+ crail0=2.14788e-14 crailj=2.08955e-12 pj=0.35 mj=0.2 vtrip=0.442092
+ vtrip0=0.0190476 vsw=0.0347946 rtrip=0.97062 von=0.03 kpf=0.00924911
+ vtpf=0.849487 apf=1.63268 wpf=0.0842714 vspf=0.01 vs1pf=0.775638
+ kp3=0.00741005 vtp3=0.848851 ap3=1.6383 wp3=0.0845141 vsp3=0.01
+ vs1p3=0.7501 kn3=1.30654e-05 vtn3=0.677122 an3=1.416 wn3=0.061057
+ vsn3=0.117032 vs1n3=0.342611 kbl=7.31054e-06 vtbl=0.461741 abl=2.57495
+ kn2=0.00377593 vtn2=0.943198 an2=0.976364 wn2=0.0599541 vsn2=0.228968
+ vs1n2=0.385043 kp2=2.87516e-06 vtp2=0.877884 ap2=1.86309 wp2=0.0936992
+ vsp2=0.033188 vs1p2=0.417584 cbd=1.23663e-13 cbs=6.82161e-14 cg=3.95206e-12
+ cg_low=2.28842e-12 vcg=0.566026 wcg=0.0867382 cgd=7.62161e-13 rg=57.5424
+ kd=0.488713 vtd=0.745695 alpha=1.32395 wd=0.051273 vdsat0=0.0888484
+ vdsat1=0.06662 lambda=0.120172 dibl=0.0159086 rwire=0.283806
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mim VDD VSS
Nclamp VDD VSS VG rclamp_mim_fs27
.ends rclamp_mim
