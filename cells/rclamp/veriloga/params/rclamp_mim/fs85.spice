* rclamp_mim behavioural view at fs85 (fet fs rc ll temp 85 rcx hrlc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.0017, discharge I-V 0.046, pf 0.13, p3 0.13, n2 0.038, p2 0.018, dn 0.094, detector C-V 0.0092, gate C-V 0.0067, rail C-V 0.11, current on the stiff rail steps 0.031, trip_shift 0.0725, rc_ratio 1.04, kp2_scale 0.793, gate at half of a 1.8 V step 0.298 ns, gate at half of a 2.7 V step 0.212 ns
* tcleak from: none: no other temperature of this FET section calibrated
* usrail calibration: cell rclamp_mim corner fs85 fitted_on 626c0bd7fbbc2603-1399 model e409e615e78c2e39-2e53
.model rclamp_mim_fs85 rclamp_beh
+ ileak=3.36197e-09 vref=1.2 vdibl=2.20795 tref=85 tcleak=0
+ rdet=74177.1 cdet=1.9464e-12 cdet_low=2.06139e-12 vcdet=0.750667 wcdet=0.02
+ crail0=0 crailj=2.09972e-12 pj=1.2 mj=0.35 vtrip=0.405465
+ vtrip0=0.0856539 vsw=0.0358341 rtrip=0.564827 von=0.03 kpf=0.00802399
+ vtpf=0.728404 apf=1.65269 wpf=0.0920801 vspf=0.01 vs1pf=0.726531
+ kp3=0.00643321 vtp3=0.7278 ap3=1.65801 wp3=0.0923286 vsp3=0.01
+ vs1p3=0.704437 kn3=1.06986e-05 vtn3=0.635818 an3=1.46197 wn3=0.0704612
+ vsn3=0.0816095 vs1n3=0.401574 kbl=5.95711e-06 vtbl=0.446934 abl=2.29343
+ kn2=0.00335471 vtn2=0.90843 an2=1.01328 wn2=0.0701782 vsn2=0.188982
+ vs1n2=0.423512 kp2=2.41496e-06 vtp2=0.796473 ap2=1.84317 wp2=0.102948
+ vsp2=0.0349808 vs1p2=0.42549 cbd=1.21034e-13 cbs=7.92173e-14 cg=3.97894e-12
+ cg_low=2.30284e-12 vcg=0.522453 wcg=0.111306 cgd=7.49026e-13 rg=47.7372
+ kd=0.484902 vtd=0.793689 alpha=1.09799 vdsat0=0.138302 vdsat1=0.301925
+ lambda=0.127951 dibl=0.0133655 rwire=0.283806
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mim VDD VSS
Nclamp VDD VSS VG rclamp_mim_fs85
.ends rclamp_mim
