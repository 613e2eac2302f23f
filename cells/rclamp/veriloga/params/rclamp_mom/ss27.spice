* rclamp_mom behavioural view at ss27 (fet ss rc ll temp 27 rcx hrlc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.003, discharge I-V 0.05, pf 0.11, p3 0.11, n2 0.037, p2 0.05, dn 0.12, detector C-V 0.0018, gate C-V 0.0097, rail C-V 0.064, current on the stiff rail steps 0.046, trip_shift 0.135, rc_ratio 1.01, kp2_scale 0.875, gate at half of a 1.8 V step 0.365 ns, gate at half of a 2.7 V step 0.218 ns
* tcleak from: ss85
* usrail calibration: cell rclamp_mom corner ss27 fitted_on 1ae3b684f0018e3e-1493 model ce1e6e7f8738d299-306b
.model rclamp_mom_ss27 rclamp_beh
+ ileak=1.20604e-10 vref=1.2 vdibl=1.79284 tref=27 tcleak=0.0627648
+ rdet=84785.3 cdet=2.32721e-12 cdet_low=2.44405e-12 vcdet=0.323881 wcdet=0.100766
+ crail0=2.95507e-14 crailj=2.03689e-12 pj=0.35 mj=0.2 vtrip=0.450593
+ vtrip0=-0.0360518 vsw=0.0300625 rtrip=1.07175 von=0.03 kpf=0.0085631
+ vtpf=0.928342 apf=1.65074 wpf=0.0829858 vspf=0.01 vs1pf=0.758285
+ kp3=0.00685624 vtp3=0.927659 ap3=1.65672 wp3=0.0832419 vsp3=0.01
+ vs1p3=0.735066 kn3=1.18833e-05 vtn3=0.654249 an3=1.43629 wn3=0.0624017
+ vsn3=0.111557 vs1n3=0.363672 kbl=6.98257e-06 vtbl=0.460303 abl=2.44264
+ kn2=0.00356587 vtn2=0.929836 an2=0.984402 wn2=0.0627268 vsn2=0.214307
+ vs1n2=0.388289 kp2=3.03439e-06 vtp2=0.946062 ap2=1.87839 wp2=0.0951914
+ vsp2=0.0334682 vs1p2=0.445936 cbd=1.26261e-13 cbs=5.98587e-14 cg=3.94386e-12
+ cg_low=2.23356e-12 vcg=0.545873 wcg=0.089502 cgd=7.4813e-13 rg=47.6364
+ kd=0.693339 vtd=0.721721 alpha=1.53848 wd=0.0593666 vdsat0=0.0809222
+ vdsat1=1.49096 lambda=0.0148801 dibl=0.0186183 rwire=0.285455
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mom VDD VSS
Nclamp VDD VSS VG rclamp_mom_ss27
.ends rclamp_mom
