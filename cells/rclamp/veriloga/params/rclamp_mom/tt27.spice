* rclamp_mom behavioural view at tt27 (fet tt rc tt temp 27 rcx nom): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.0034, discharge I-V 0.052, pf 0.11, p3 0.11, n2 0.038, p2 0.051, dn 0.088, detector C-V 0.0018, gate C-V 0.0087, rail C-V 0.072, current on the stiff rail steps 0.051, trip_shift 0.109, rc_ratio 1.01, kp2_scale 0.868, gate at half of a 1.8 V step 0.389 ns, gate at half of a 2.7 V step 0.248 ns
* tcleak from: tt85
* usrail calibration: cell rclamp_mom corner tt27 fitted_on 1b418291da2a8d0e-1493 model ce1e6e7f8738d299-306b
.model rclamp_mom_tt27 rclamp_beh
+ ileak=1.93178e-10 vref=1.2 vdibl=1.65532 tref=27 tcleak=0.0611858
+ rdet=99621.4 cdet=2.13046e-12 cdet_low=2.24773e-12 vcdet=0.350711 wcdet=0.102395
+ crail0=5.13939e-13 crailj=1.47478e-12 pj=0.3 mj=0.25 vtrip=0.444993
+ vtrip0=-0.0346376 vsw=0.030548 rtrip=0.759074 von=0.03 kpf=0.0092146
+ vtpf=0.904787 apf=1.66082 wpf=0.0844834 vspf=0.01 vs1pf=0.698121
+ kp3=0.00738315 vtp3=0.904392 ap3=1.66482 wp3=0.0846594 vsp3=0.01
+ vs1p3=0.683988 kn3=1.36377e-05 vtn3=0.629176 an3=1.48197 wn3=0.0642329
+ vsn3=0.0962318 vs1n3=0.38582 kbl=8.10328e-06 vtbl=0.456587 abl=2.32824
+ kn2=0.0040136 vtn2=0.910942 an2=0.964681 wn2=0.0647799 vsn2=0.22919
+ vs1n2=0.325197 kp2=3.23507e-06 vtp2=0.925212 ap2=1.91459 wp2=0.094686
+ vsp2=0.0317337 vs1p2=0.443271 cbd=1.36503e-13 cbs=6.77173e-14 cg=4.11184e-12
+ cg_low=2.35062e-12 vcg=0.537636 wcg=0.0948657 cgd=8.01814e-13 rg=31.9292
+ kd=0.814653 vtd=0.712659 alpha=1.56878 wd=0.0608089 vdsat0=0.0831679
+ vdsat1=1.68851 lambda=0.000400331 dibl=0.0203697 rwire=0.196172
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mom VDD VSS
Nclamp VDD VSS VG rclamp_mom_tt27
.ends rclamp_mom
