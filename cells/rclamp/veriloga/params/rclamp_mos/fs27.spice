* rclamp_mos behavioural view at fs27 (fet fs rc ll temp 27 rcx hrlc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.004, discharge I-V 0.048, pf 0.12, p3 0.12, n2 0.041, p2 0.041, dn 0.14, detector C-V 0.015, gate C-V 0.01, rail C-V 0.09, current on the stiff rail steps 0.048, trip_shift 0.111, rc_ratio 1.03, kp2_scale 0.776, gate at half of a 1.8 V step 0.383 ns, gate at half of a 2.7 V step 0.231 ns
* tcleak from: fs85
* usrail calibration: cell rclamp_mos corner fs27 fitted_on b959700b78834271-13f3 model ce1e6e7f8738d299-306b
.model rclamp_mos_fs27 rclamp_beh
+ ileak=7.8102e-11 vref=1.2 vdibl=1.63756 tref=27 tcleak=0.0648709
+ rdet=84785.9 cdet=3.08735e-12 cdet_low=1.07372e-12 vcdet=0.461032 wcdet=0.106657
+ crail0=1.31277e-12 crailj=7.79664e-13 pj=0.45 mj=0.7 vtrip=0.442092
+ vtrip0=0.0190477 vsw=0.0347946 rtrip=0.885018 von=0.03 kpf=0.00924931
+ vtpf=0.849486 apf=1.63266 wpf=0.0842713 vspf=0.01 vs1pf=0.776031
+ kp3=0.00740964 vtp3=0.848854 ap3=1.63824 wp3=0.0845113 vsp3=0.01
+ vs1p3=0.750388 kn3=1.25602e-05 vtn3=0.661731 an3=1.49153 wn3=0.0610488
+ vsn3=0.0100854 vs1n3=0.41639 kbl=7.28921e-06 vtbl=0.461793 abl=2.56985
+ kn2=0.00376685 vtn2=0.94313 an2=0.976388 wn2=0.0599658 vsn2=0.228826
+ vs1n2=0.386048 kp2=2.82448e-06 vtp2=0.878202 ap2=1.85976 wp2=0.0935755
+ vsp2=0.0333703 vs1p2=0.415686 cbd=1.23657e-13 cbs=6.81783e-14 cg=3.94758e-12
+ cg_low=2.28848e-12 vcg=0.565485 wcg=0.0865175 cgd=7.62159e-13 rg=54.0238
+ kd=0.744523 vtd=0.744032 alpha=1.55144 wd=0.0598862 vdsat0=0.0824438
+ vdsat1=1.55456 lambda=0.00058124 dibl=0.020835 rwire=0.287151
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mos VDD VSS
Nclamp VDD VSS VG rclamp_mos_fs27
.ends rclamp_mos
