* rclamp_mim behavioural view at tt27 (fet tt rc tt temp 27 rcx nom): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.0041, discharge I-V 0.052, pf 0.11, p3 0.11, n2 0.038, p2 0.053, dn 0.089, detector C-V 0.0017, gate C-V 0.0088, rail C-V 0.075, current on the stiff rail steps 0.051, trip_shift 0.116, rc_ratio 1.02, kp2_scale 0.825, gate at half of a 1.8 V step 0.39 ns, gate at half of a 2.7 V step 0.25 ns
* tcleak from: tt85
* usrail calibration: cell rclamp_mim corner tt27 fitted_on 070ff8b4eb9f2501-1399 model ce1e6e7f8738d299-306b
.model rclamp_mim_tt27 rclamp_beh
+ ileak=1.91686e-10 vref=1.2 vdibl=1.66032 tref=27 tcleak=0.0613165
+ rdet=99621.4 cdet=2.21774e-12 cdet_low=2.33505e-12 vcdet=0.350678 wcdet=0.102331
+ crail0=6.83649e-13 crailj=1.32241e-12 pj=0.3 mj=0.3 vtrip=0.444994
+ vtrip0=-0.0346382 vsw=0.030548 rtrip=0.80664 von=0.03 kpf=0.00921313
+ vtpf=0.90474 apf=1.66101 wpf=0.0844966 vspf=0.01 vs1pf=0.697746
+ kp3=0.00738317 vtp3=0.904385 ap3=1.66488 wp3=0.0846619 vsp3=0.01
+ vs1p3=0.683607 kn3=1.34571e-05 vtn3=0.629933 an3=1.47912 wn3=0.0645885
+ vsn3=0.0932271 vs1n3=0.379652 kbl=7.89937e-06 vtbl=0.458046 abl=2.30191
+ kn2=0.00400394 vtn2=0.910866 an2=0.964742 wn2=0.0647974 vsn2=0.229054
+ vs1n2=0.326523 kp2=2.99586e-06 vtp2=0.92833 ap2=1.8771 wp2=0.0932351
+ vsp2=0.0335653 vs1p2=0.419008 cbd=1.36394e-13 cbs=6.808e-14 cg=4.11221e-12
+ cg_low=2.35067e-12 vcg=0.537678 wcg=0.0948832 cgd=8.01839e-13 rg=32.5382
+ kd=0.812368 vtd=0.712624 alpha=1.56761 wd=0.0607628 vdsat0=0.0831493
+ vdsat1=1.68525 lambda=0.00147671 dibl=0.0203167 rwire=0.194901
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mim VDD VSS
Nclamp VDD VSS VG rclamp_mim_tt27
.ends rclamp_mim
