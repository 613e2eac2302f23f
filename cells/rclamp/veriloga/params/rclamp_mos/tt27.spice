* rclamp_mos behavioural view at tt27 (fet tt rc tt temp 27 rcx nom): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.0033, discharge I-V 0.054, pf 0.11, p3 0.11, n2 0.038, p2 0.053, dn 0.089, detector C-V 0.013, gate C-V 0.0087, rail C-V 0.075, current on the stiff rail steps 0.055, trip_shift 0.111, rc_ratio 1.03, kp2_scale 0.818, gate at half of a 1.8 V step 0.451 ns, gate at half of a 2.7 V step 0.268 ns
* tcleak from: tt85
* usrail calibration: cell rclamp_mos corner tt27 fitted_on 29f78d35629d4113-13f3 model ce1e6e7f8738d299-306b
.model rclamp_mos_tt27 rclamp_beh
+ ileak=1.93266e-10 vref=1.2 vdibl=1.64956 tref=27 tcleak=0.0611782
+ rdet=99621.4 cdet=3.10784e-12 cdet_low=1.07282e-12 vcdet=0.437051 wcdet=0.10952
+ crail0=1.31074e-12 crailj=6.44628e-13 pj=0.4 mj=0.7 vtrip=0.444994
+ vtrip0=-0.034638 vsw=0.0305481 rtrip=0.771372 von=0.03 kpf=0.00921338
+ vtpf=0.904739 apf=1.66099 wpf=0.084498 vspf=0.01 vs1pf=0.698076
+ kp3=0.0073828 vtp3=0.904388 ap3=1.66482 wp3=0.0846591 vsp3=0.01
+ vs1p3=0.683851 kn3=1.34463e-05 vtn3=0.630133 an3=1.47825 wn3=0.0646304
+ vsn3=0.0938234 vs1n3=0.378644 kbl=7.8797e-06 vtbl=0.458182 abl=2.29946
+ kn2=0.00399501 vtn2=0.910793 an2=0.964801 wn2=0.0648132 vsn2=0.228923
+ vs1n2=0.327587 kp2=2.96154e-06 vtp2=0.928569 ap2=1.87422 wp2=0.0931227
+ vsp2=0.0336983 vs1p2=0.41716 cbd=1.36523e-13 cbs=6.78593e-14 cg=4.10799e-12
+ cg_low=2.35074e-12 vcg=0.53714 wcg=0.0946569 cgd=8.01837e-13 rg=39.7051
+ kd=0.812414 vtd=0.711871 alpha=1.5834 wd=0.0612885 vdsat0=0.01
+ vdsat1=1.75487 lambda=8.79976e-08 dibl=0.0212768 rwire=0.197487
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mos VDD VSS
Nclamp VDD VSS VG rclamp_mos_tt27
.ends rclamp_mos
