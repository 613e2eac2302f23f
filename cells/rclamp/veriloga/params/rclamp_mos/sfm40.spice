* rclamp_mos behavioural view at sfm40 (fet sf rc hh temp -40 rcx hrhc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.16, discharge I-V 0.12, pf 0.067, p3 0.067, n2 0.046, p2 0.062, dn 0.095, detector C-V 0.028, gate C-V 0.011, rail C-V 0.029, current on the stiff rail steps 0.076, fired 0, gate at half of a 1.8 V step 0.605 ns, gate at half of a 2.7 V step 0.281 ns
* tcleak from: sf27
* usrail calibration: cell rclamp_mos corner sfm40 fitted_on 69cfce246b48415e-13f3 model ce1e6e7f8738d299-306b
.model rclamp_mos_sfm40 rclamp_beh
+ ileak=3.23895e-12 vref=1.2 vdibl=1.00202 tref=-40 tcleak=0.0745071
+ rdet=136025 cdet=3.14705e-12 cdet_low=1.06486e-12 vcdet=0.469442 wcdet=0.0782682
+ crail0=1.48551e-12 crailj=4.64632e-13 pj=0.45 mj=0.7 vtrip=0.452917
+ vtrip0=-0.127098 vsw=0.0427604 rtrip=0 von=0.03 kpf=0.0113644
+ vtpf=1.1449 apf=1.45177 wpf=0.0690378 vspf=0.0941184 vs1pf=0.761268
+ kp3=0.00899813 vtp3=1.13851 ap3=1.47584 wp3=0.0691086 vsp3=0.0984201
+ vs1p3=0.730103 kn3=1.82191e-05 vtn3=0.630209 an3=1.50806 wn3=0.0567676
+ vsn3=0.0786565 vs1n3=0.376344 kbl=1.10621e-05 vtbl=0.476301 abl=2.32304
+ kn2=0.00447643 vtn2=0.912647 an2=0.926589 wn2=0.0580478 vsn2=0.237956
+ vs1n2=0.368911 kp2=4.86627e-06 vtp2=1.09648 ap2=1.79717 wp2=0.0781214
+ vsp2=0.0366985 vs1p2=0.390142 cbd=1.60361e-13 cbs=6.0506e-14 cg=4.21712e-12
+ cg_low=2.53906e-12 vcg=0.54296 wcg=0.0664636 cgd=9.14251e-13 rg=65.1902
+ kd=0.982211 vtd=0.687492 alpha=1.70833 wd=0.0505293 vdsat0=0.172479
+ vdsat1=1.97108 lambda=2.74316e-10 dibl=0.019502 rwire=0.287151
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mos VDD VSS
Nclamp VDD VSS VG rclamp_mos_sfm40
.ends rclamp_mos
