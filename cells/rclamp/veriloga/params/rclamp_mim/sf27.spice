* rclamp_mim behavioural view at sf27 (fet sf rc hh temp 27 rcx hrhc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.28, discharge I-V 0.054, pf 0.11, p3 0.11, n2 0.036, p2 0.063, dn 0.053, detector C-V 0.0019, gate C-V 0.0057, rail C-V 0.042, current on the stiff rail steps 0.053, trip_shift 0.129, rc_ratio 1.03, kp2_scale 0.836, gate at half of a 1.8 V step 0.428 ns, gate at half of a 2.7 V step 0.248 ns
* tcleak from: sf85
* usrail calibration: cell rclamp_mim corner sf27 fitted_on d6eeaa48e7c224db-1399 model ce1e6e7f8738d299-306b
.model rclamp_mim_sf27 rclamp_beh
+ ileak=4.76126e-10 vref=1.2 vdibl=1000 tref=27 tcleak=0.0584303
+ rdet=114571 cdet=2.59342e-12 cdet_low=2.7077e-12 vcdet=0.289495 wcdet=0.101768
+ crail0=1.30246e-12 crailj=7.78055e-13 pj=0.3 mj=0.7 vtrip=0.41204
+ vtrip0=-0.058423 vsw=0.0314612 rtrip=0.800531 von=0.03 kpf=0.00855822
+ vtpf=0.956109 apf=1.66013 wpf=0.0824872 vspf=0.01 vs1pf=0.758241
+ kp3=0.00685166 vtp3=0.955178 ap3=1.66716 wp3=0.0827136 vsp3=0.01
+ vs1p3=0.73646 kn3=1.37052e-05 vtn3=0.58133 an3=1.53177 wn3=0.0673809
+ vsn3=0.0709462 vs1n3=0.417676 kbl=8.18938e-06 vtbl=0.45018 abl=2.07146
+ kn2=0.00397568 vtn2=0.880267 an2=0.955445 wn2=0.0721989 vsn2=0.223738
+ vs1n2=0.393689 kp2=2.9593e-06 vtp2=0.978296 ap2=1.88062 wp2=0.0919857
+ vsp2=0.0341979 vs1p2=0.414699 cbd=1.54805e-13 cbs=7.21196e-14 cg=4.21127e-12
+ cg_low=2.52079e-12 vcg=0.487732 wcg=0.0910808 cgd=9.35581e-13 rg=49.5571
+ kd=0.742194 vtd=0.678142 alpha=1.53361 wd=0.0597256 vdsat0=0.0851651
+ vdsat1=1.46864 lambda=0.00894924 dibl=0.0195504 rwire=0.283806
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mim VDD VSS
Nclamp VDD VSS VG rclamp_mim_sf27
.ends rclamp_mim
