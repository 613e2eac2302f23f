* rclamp_mim behavioural view at fs85 (fet fs rc ll temp 85 rcx hrlc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.0017, discharge I-V 0.057, pf 0.13, p3 0.13, n2 0.034, p2 0.018, dn 0.097, detector C-V 0.0092, gate C-V 0.0067, rail C-V 0.11, current on the stiff rail steps 0.083, trip_shift 0.0749, rc_ratio 1.04, kp2_scale 0.791, gate at half of a 1.8 V step 0.298 ns, gate at half of a 2.7 V step 0.212 ns
* tcleak from: fs27
* usrail calibration: cell rclamp_mim corner fs85 fitted_on 626c0bd7fbbc2603-1399 model ce1e6e7f8738d299-306b
.model rclamp_mim_fs85 rclamp_beh
+ ileak=3.36197e-09 vref=1.2 vdibl=2.20795 tref=85 tcleak=0.064955
+ rdet=74177.1 cdet=1.9464e-12 cdet_low=2.06139e-12 vcdet=0.750667 wcdet=0.02
+ crail0=1.17134e-12 crailj=9.53487e-13 pj=0.3 mj=0.7 vtrip=0.395141
+ vtrip0=0.0958985 vsw=0.0358341 rtrip=0.573495 von=0.03 kpf=0.0077158
+ vtpf=0.715646 apf=1.70885 wpf=0.0939075 vspf=0.01 vs1pf=0.723177
+ kp3=0.00618917 vtp3=0.715218 ap3=1.71328 wp3=0.0941163 vsp3=0.01
+ vs1p3=0.700962 kn3=1.08412e-05 vtn3=0.642411 an3=1.42925 wn3=0.0701819
+ vsn3=0.110557 vs1n3=0.378927 kbl=5.97078e-06 vtbl=0.445772 abl=2.30772
+ kn2=0.00342071 vtn2=0.919677 an2=0.98553 wn2=0.0698997 vsn2=0.221639
+ vs1n2=0.404207 kp2=2.41365e-06 vtp2=0.796962 ap2=1.84107 wp2=0.102869
+ vsp2=0.0349886 vs1p2=0.425664 cbd=1.21034e-13 cbs=7.92173e-14 cg=3.97894e-12
+ cg_low=2.30284e-12 vcg=0.522453 wcg=0.111306 cgd=7.49026e-13 rg=54.9873
+ kd=0.465917 vtd=0.734909 alpha=1.28578 wd=0.0600079 vdsat0=0.0872479
+ vdsat1=0.0774489 lambda=0.0955562 dibl=0.0168147 rwire=0.283806
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mim VDD VSS
Nclamp VDD VSS VG rclamp_mim_fs85
.ends rclamp_mim
