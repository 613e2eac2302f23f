* rclamp_mim behavioural view at fsm40 (fet fs rc ll temp -40 rcx hrlc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.1, discharge I-V 0.13, pf 0.082, p3 0.081, n2 0.049, p2 0.056, dn 0.24, detector C-V 0.0027, gate C-V 0.016, rail C-V 0.16, current on the stiff rail steps 0.062, trip_shift 0.187, rc_ratio 1.02, kp2_scale 0.821, gate at half of a 1.8 V step 0.332 ns, gate at half of a 2.7 V step 0.208 ns
* tcleak from: fs27
* usrail calibration: cell rclamp_mim corner fsm40 fitted_on 9619cb75f1632540-1399 model ce1e6e7f8738d299-306b
.model rclamp_mim_fsm40 rclamp_beh
+ ileak=1.7625e-12 vref=1.2 vdibl=0.686706 tref=-40 tcleak=0.0565099
+ rdet=98937.2 cdet=1.94624e-12 cdet_low=2.06701e-12 vcdet=0.292063 wcdet=0.0836668
+ crail0=8.46237e-13 crailj=1.21731e-12 pj=1.15 mj=0.7 vtrip=0.442735
+ vtrip0=0.00328546 vsw=0.0342874 rtrip=1.4104 von=0.03 kpf=0.0117004
+ vtpf=1.01073 apf=1.51108 wpf=0.0706251 vspf=0.0118038 vs1pf=0.84166
+ kp3=0.00937852 vtp3=1.01034 ap3=1.51274 wp3=0.0705594 vsp3=0.0186634
+ vs1p3=0.805258 kn3=2.77082e-05 vtn3=0.989244 an3=1.06158 wn3=0.0780814
+ vsn3=0.164853 vs1n3=0.391457 kbl=1.11562e-05 vtbl=0.572802 abl=2.22209
+ kn2=0.00424228 vtn2=0.970238 an2=0.961443 wn2=0.0471725 vsn2=0.23099
+ vs1n2=0.364891 kp2=3.94556e-06 vtp2=0.98071 ap2=1.84054 wp2=0.0793081
+ vsp2=0.0351431 vs1p2=0.396941 cbd=1.27725e-13 cbs=5.57377e-14 cg=3.91447e-12
+ cg_low=2.28235e-12 vcg=0.607442 wcg=0.0412322 cgd=7.67349e-13 rg=50.8238
+ kd=0.685301 vtd=0.746778 alpha=1.61202 wd=0.0470175 vdsat0=0.0204869
+ vdsat1=1.57341 lambda=0.0991173 dibl=0.0164692 rwire=0.283806
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mim VDD VSS
Nclamp VDD VSS VG rclamp_mim_fsm40
.ends rclamp_mim
