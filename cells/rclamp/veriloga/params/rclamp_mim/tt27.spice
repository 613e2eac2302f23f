* rclamp_mim behavioural view at tt27 (fet tt rc tt temp 27 rcx nom): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.0041, discharge I-V 0.046, pf 0.11, p3 0.11, n2 0.04, p2 0.051, dn 0.086, detector C-V 0.0017, gate C-V 0.0088, rail C-V 0.091, current on the stiff rail steps 0.032, trip_shift 0.12, rc_ratio 1.02, kp2_scale 0.827, gate at half of a 1.8 V step 0.39 ns, gate at half of a 2.7 V step 0.25 ns
* tcleak from: none: no other temperature of this FET section calibrated
* usrail calibration: cell rclamp_mim corner tt27 fitted_on 070ff8b4eb9f2501-1399 model e409e615e78c2e39-2e53
.model rclamp_mim_tt27 rclamp_beh
+ ileak=1.91686e-10 vref=1.2 vdibl=1.66032 tref=27 tcleak=0
+ rdet=99621.4 cdet=2.21774e-12 cdet_low=2.33505e-12 vcdet=0.350678 wcdet=0.102331
+ crail0=4.98177e-13 crailj=1.4215e-12 pj=1.2 mj=0.45 vtrip=0.431809
+ vtrip0=-0.0226059 vsw=0.030548 rtrip=0.814133 von=0.03 kpf=0.00937667
+ vtpf=0.910686 apf=1.62541 wpf=0.0830478 vspf=0.01 vs1pf=0.695625
+ kp3=0.00771012 vtp3=0.919931 ap3=1.56849 wp3=0.0808123 vsp3=0.0953192
+ vs1p3=0.613204 kn3=1.33639e-05 vtn3=0.625688 an3=1.50236 wn3=0.064891
+ vsn3=0.0708833 vs1n3=0.398173 kbl=7.87725e-06 vtbl=0.459089 abl=2.28881
+ kn2=0.00393597 vtn2=0.901368 an2=0.988608 wn2=0.0650001 vsn2=0.198579
+ vs1n2=0.344482 kp2=2.99972e-06 vtp2=0.927978 ap2=1.87913 wp2=0.0933201
+ vsp2=0.0336781 vs1p2=0.41869 cbd=1.36394e-13 cbs=6.808e-14 cg=4.11221e-12
+ cg_low=2.35067e-12 vcg=0.537678 wcg=0.0948832 cgd=8.01839e-13 rg=32.1138
+ kd=0.58469 vtd=0.7906 alpha=1.13779 vdsat0=0.01 vdsat1=0.829697
+ lambda=0.131702 dibl=0.0171369 rwire=0.194901
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mim VDD VSS
Nclamp VDD VSS VG rclamp_mim_tt27
.ends rclamp_mim
