* rclamp_mim behavioural view at sfm40 (fet sf rc hh temp -40 rcx hrhc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.12, discharge I-V 0.047, pf 0.069, p3 0.068, n2 0.047, p2 0.061, dn 0.092, detector C-V 0.0027, gate C-V 0.011, rail C-V 0.021, current on the stiff rail steps 0.039, trip_shift 0.188, rc_ratio 1.03, kp2_scale 0.911, gate at half of a 1.8 V step 0.466 ns, gate at half of a 2.7 V step 0.246 ns
* tcleak from: sf85
* usrail calibration: cell rclamp_mim corner sfm40 fitted_on 4737bba5f44a254c-1399 model e409e615e78c2e39-2e53
.model rclamp_mim_sfm40 rclamp_beh
+ ileak=2.78686e-12 vref=1.2 vdibl=1.13398 tref=-40 tcleak=0.0682378
+ rdet=136025 cdet=2.59569e-12 cdet_low=2.69598e-12 vcdet=0.196686 wcdet=0.02
+ crail0=7.9703e-13 crailj=1.23104e-12 pj=0.3 mj=0.25 vtrip=0.473022
+ vtrip0=-0.137448 vsw=0.0427604 rtrip=1.21983 von=0.03 kpf=0.0113694
+ vtpf=1.14604 apf=1.47717 wpf=0.070696 vspf=0.0106158 vs1pf=0.834227
+ kp3=0.00920647 vtp3=1.14979 ap3=1.43862 wp3=0.0685587 vsp3=0.0833498
+ vs1p3=0.744403 kn3=1.82356e-05 vtn3=0.627728 an3=1.52275 wn3=0.0569966
+ vsn3=0.0629534 vs1n3=0.391814 kbl=1.106e-05 vtbl=0.477092 abl=2.31346
+ kn2=0.00442979 vtn2=0.905405 an2=0.946113 wn2=0.0582145 vsn2=0.20953
+ vs1n2=0.385348 kp2=4.4441e-06 vtp2=1.09402 ap2=1.81426 wp2=0.0785253
+ vsp2=0.0364094 vs1p2=0.397398 cbd=1.6037e-13 cbs=6.04509e-14 cg=4.22223e-12
+ cg_low=2.5391e-12 vcg=0.543499 wcg=0.0666271 cgd=9.14256e-13 rg=50.0201
+ kd=0.647723 vtd=0.805238 alpha=1.08726 vdsat0=0.0198885 vdsat1=0.739891
+ lambda=0.145894 dibl=0.0184398 rwire=0.283806
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mim VDD VSS
Nclamp VDD VSS VG rclamp_mim_sfm40
.ends rclamp_mim
