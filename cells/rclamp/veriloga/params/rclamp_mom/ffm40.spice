* rclamp_mom behavioural view at ffm40 (fet ff rc hh temp -40 rcx hrhc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.042, discharge I-V 0.13, pf 0.081, p3 0.081, n2 0.05, p2 0.056, dn 0.12, detector C-V 0.002, gate C-V 0.011, rail C-V 0.059, current on the stiff rail steps 0.064, trip_shift 0.14, rc_ratio 1.01, kp2_scale 0.911, gate at half of a 1.8 V step 0.366 ns, gate at half of a 2.7 V step 0.213 ns
* tcleak from: ff27
* usrail calibration: cell rclamp_mom corner ffm40 fitted_on 2f255c81e6e28d7f-1493 model ce1e6e7f8738d299-306b
.model rclamp_mom_ffm40 rclamp_beh
+ ileak=2.53278e-12 vref=1.2 vdibl=0.885723 tref=-40 tcleak=0.0714459
+ rdet=136025 cdet=2.78535e-12 cdet_low=2.90259e-12 vcdet=0.253512 wcdet=0.0791527
+ crail0=9.07213e-13 crailj=1.19714e-12 pj=0.3 mj=0.3 vtrip=0.448404
+ vtrip0=-0.0608314 vsw=0.0469802 rtrip=0.882273 von=0.03 kpf=0.0118048
+ vtpf=1.04421 apf=1.5015 wpf=0.070157 vspf=0.0271108 vs1pf=0.832521
+ kp3=0.00948046 vtp3=1.04431 ap3=1.50175 wp3=0.0701514 vsp3=0.0361145
+ vs1p3=0.797419 kn3=2.05277e-05 vtn3=0.651619 an3=1.48715 wn3=0.0546479
+ vsn3=0.0925066 vs1n3=0.368687 kbl=1.24825e-05 vtbl=0.47662 abl=2.50544
+ kn2=0.00472193 vtn2=0.923095 an2=0.917468 wn2=0.0545559 vsn2=0.25336
+ vs1n2=0.359026 kp2=4.89947e-06 vtp2=1.01614 ap2=1.89533 wp2=0.0806044
+ vsp2=0.0341157 vs1p2=0.431071 cbd=1.56396e-13 cbs=6.9343e-14 cg=4.23063e-12
+ cg_low=2.59888e-12 vcg=0.566195 wcg=0.0619399 cgd=9.28814e-13 rg=45.9882
+ kd=0.996943 vtd=0.707485 alpha=1.71972 wd=0.0506218 vdsat0=0.01
+ vdsat1=2.07666 lambda=3.70161e-10 dibl=0.0213968 rwire=0.285455
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mom VDD VSS
Nclamp VDD VSS VG rclamp_mom_ffm40
.ends rclamp_mom
