* rclamp_mim behavioural view at ss85 (fet ss rc ll temp 85 rcx hrlc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.0023, discharge I-V 0.046, pf 0.12, p3 0.12, n2 0.031, p2 0.04, dn 0.079, detector C-V 0.0013, gate C-V 0.0061, rail C-V 0.082, current on the stiff rail steps 0.04, trip_shift 0.0994, rc_ratio 1.02, kp2_scale 0.804, gate at half of a 1.8 V step 0.36 ns, gate at half of a 2.7 V step 0.231 ns
* tcleak from: ss27
* usrail calibration: cell rclamp_mim corner ss85 fitted_on d625598af6712596-1399 model ce1e6e7f8738d299-306b
.model rclamp_mim_ss85 rclamp_beh
+ ileak=4.59518e-09 vref=1.2 vdibl=2.32544 tref=85 tcleak=0.0628772
+ rdet=74177.1 cdet=1.94444e-12 cdet_low=2.06365e-12 vcdet=0.421889 wcdet=0.126856
+ crail0=1.17739e-12 crailj=9.86655e-13 pj=0.3 mj=0.7 vtrip=0.428595
+ vtrip0=0.00752161 vsw=0.0375195 rtrip=0.792605 von=0.03 kpf=0.00707707
+ vtpf=0.793087 apf=1.73672 wpf=0.09284 vspf=0.01 vs1pf=0.703541
+ kp3=0.00567012 vtp3=0.792464 ap3=1.74202 wp3=0.0930699 vsp3=0.01
+ vs1p3=0.683306 kn3=9.70683e-06 vtn3=0.619157 an3=1.44481 wn3=0.0717039
+ vsn3=0.1029 vs1n3=0.391516 kbl=5.57684e-06 vtbl=0.444425 abl=2.17984
+ kn2=0.00318793 vtn2=0.902754 an2=0.994827 wn2=0.0729208 vsn2=0.205662
+ vs1n2=0.406984 kp2=2.17075e-06 vtp2=0.856711 ap2=1.84379 wp2=0.102113
+ vsp2=0.0373127 vs1p2=0.421625 cbd=1.23396e-13 cbs=6.81687e-14 cg=3.96832e-12
+ cg_low=2.24989e-12 vcg=0.502194 wcg=0.11251 cgd=7.3449e-13 rg=49.6389
+ kd=0.577714 vtd=0.709963 alpha=1.45072 wd=0.0674056 vdsat0=0.0100744
+ vdsat1=1.29044 lambda=0.0264016 dibl=0.01922 rwire=0.283806
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mim VDD VSS
Nclamp VDD VSS VG rclamp_mim_ss85
.ends rclamp_mim
