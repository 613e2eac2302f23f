* rclamp_mim behavioural view at ttm40 (fet tt rc tt temp -40 rcx nom): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.082, discharge I-V 0.15, pf 0.071, p3 0.071, n2 0.047, p2 0.056, dn 0.16, detector C-V 0.0027, gate C-V 0.013, rail C-V 0.056, current on the stiff rail steps 0.15, trip_shift 0.18, rc_ratio 1.02, kp2_scale 0.877, gate at half of a 1.8 V step 0.412 ns, gate at half of a 2.7 V step 0.247 ns
* tcleak from: tt27
* usrail calibration: cell rclamp_mim corner ttm40 fitted_on 89877d85ebc324f4-1399 model ce1e6e7f8738d299-306b
.model rclamp_mim_ttm40 rclamp_beh
+ ileak=2.33302e-12 vref=1.2 vdibl=0.74381 tref=-40 tcleak=0.0658015
+ rdet=117273 cdet=2.21946e-12 cdet_low=2.33409e-12 vcdet=0.229978 wcdet=0.0708627
+ crail0=1.67742e-13 crailj=1.81434e-12 pj=0.35 mj=0.2 vtrip=0.453748
+ vtrip0=-0.0568958 vsw=0.0421505 rtrip=1.18388 von=0.03 kpf=0.0118711
+ vtpf=1.07585 apf=1.49223 wpf=0.0699132 vspf=0.0664394 vs1pf=0.700267
+ kp3=0.0094994 vtp3=1.07446 ap3=1.49645 wp3=0.0697741 vsp3=0.0730681
+ vs1p3=0.678238 kn3=1.78135e-05 vtn3=0.676844 an3=1.44656 wn3=0.0533179
+ vsn3=0.105238 vs1n3=0.331834 kbl=1.07733e-05 vtbl=0.481529 abl=2.63816
+ kn2=0.00451781 vtn2=0.938809 an2=0.945387 wn2=0.0514537 vsn2=0.236108
+ vs1n2=0.296753 kp2=4.2941e-06 vtp2=1.03828 ap2=1.82877 wp2=0.0791289
+ vsp2=0.0367531 vs1p2=0.397459 cbd=1.41163e-13 cbs=5.48464e-14 cg=4.08934e-12
+ cg_low=2.34794e-12 vcg=0.587677 wcg=0.0603471 cgd=8.08407e-13 rg=48.0425
+ kd=0.66981 vtd=0.724609 alpha=1.39594 wd=0.0410395 vdsat0=0.304492
+ vdsat1=0.193195 lambda=0.045343 dibl=0.0149111 rwire=0.194901
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mim VDD VSS
Nclamp VDD VSS VG rclamp_mim_ttm40
.ends rclamp_mim
