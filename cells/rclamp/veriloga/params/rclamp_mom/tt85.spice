* rclamp_mom behavioural view at tt85 (fet tt rc tt temp 85 rcx nom): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.0026, discharge I-V 0.048, pf 0.12, p3 0.12, n2 0.031, p2 0.06, dn 0.06, detector C-V 0.001, gate C-V 0.006, rail C-V 0.12, current on the stiff rail steps 0.041, trip_shift 0.066, rc_ratio 1.01, kp2_scale 0.833, gate at half of a 1.8 V step 0.37 ns, gate at half of a 2.7 V step 0.25 ns
* tcleak from: tt27
* usrail calibration: cell rclamp_mom corner tt85 fitted_on 809e049ce6ab8d97-1493 model ce1e6e7f8738d299-306b
.model rclamp_mom_tt85 rclamp_beh
+ ileak=6.71692e-09 vref=1.2 vdibl=2.10153 tref=85 tcleak=0.0611858
+ rdet=86272.6 cdet=2.1297e-12 cdet_low=2.2488e-12 vcdet=0.446059 wcdet=0.125102
+ crail0=1.18696e-12 crailj=8.22459e-13 pj=0.3 mj=0.7 vtrip=0.429374
+ vtrip0=0.00040105 vsw=0.0403801 rtrip=0.468328 von=0.03 kpf=0.00763693
+ vtpf=0.768967 apf=1.74373 wpf=0.0942184 vspf=0.01 vs1pf=0.652422
+ kp3=0.00612141 vtp3=0.76866 ap3=1.747 wp3=0.0943691 vsp3=0.01
+ vs1p3=0.639831 kn3=1.11939e-05 vtn3=0.593074 an3=1.48675 wn3=0.0726843
+ vsn3=0.0913286 vs1n3=0.415643 kbl=6.61894e-06 vtbl=0.437942 abl=2.12377
+ kn2=0.00362149 vtn2=0.886033 an2=0.976245 wn2=0.0746836 vsn2=0.220064
+ vs1n2=0.350126 kp2=2.43813e-06 vtp2=0.82326 ap2=1.94069 wp2=0.100884
+ vsp2=0.0363142 vs1p2=0.432248 cbd=1.34035e-13 cbs=7.48246e-14 cg=4.1373e-12
+ cg_low=2.36643e-12 vcg=0.495417 wcg=0.1191 cgd=7.87014e-13 rg=31.0783
+ kd=0.676678 vtd=0.701877 alpha=1.47445 wd=0.0688205 vdsat0=0.0349736
+ vdsat1=1.41824 lambda=0.00527649 dibl=0.0213689 rwire=0.196172
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mom VDD VSS
Nclamp VDD VSS VG rclamp_mom_tt85
.ends rclamp_mom
