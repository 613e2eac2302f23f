* rclamp_mos behavioural view at fs85 (fet fs rc ll temp 85 rcx hrlc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.0016, discharge I-V 0.056, pf 0.13, p3 0.13, n2 0.034, p2 0.018, dn 0.097, detector C-V 0.012, gate C-V 0.0067, rail C-V 0.12, current on the stiff rail steps 0.08, trip_shift 0.0658, rc_ratio 1.04, kp2_scale 0.781, gate at half of a 1.8 V step 0.347 ns, gate at half of a 2.7 V step 0.227 ns
* tcleak from: fs27
* usrail calibration: cell rclamp_mos corner fs85 fitted_on 4c947e5672ba4215-13f3 model ce1e6e7f8738d299-306b
.model rclamp_mos_fs85 rclamp_beh
+ ileak=3.3628e-09 vref=1.2 vdibl=2.20722 tref=85 tcleak=0.0648709
+ rdet=74177.1 cdet=3.07993e-12 cdet_low=1.09167e-12 vcdet=0.400646 wcdet=0.119581
+ crail0=1.32838e-12 crailj=7.22703e-13 pj=0.3 mj=0.7 vtrip=0.39514
+ vtrip0=0.0958991 vsw=0.0358341 rtrip=0.504258 von=0.03 kpf=0.00771603
+ vtpf=0.715653 apf=1.70881 wpf=0.0939058 vspf=0.01 vs1pf=0.723515
+ kp3=0.0061888 vtp3=0.715222 ap3=1.71322 wp3=0.0941135 vsp3=0.01
+ vs1p3=0.701214 kn3=1.08289e-05 vtn3=0.64253 an3=1.42882 wn3=0.0702181
+ vsn3=0.110377 vs1n3=0.378344 kbl=5.95583e-06 vtbl=0.445924 abl=2.30508
+ kn2=0.00341317 vtn2=0.919593 an2=0.985598 wn2=0.0699159 vsn2=0.221487
+ vs1n2=0.405116 kp2=2.37859e-06 vtp2=0.797327 ap2=1.8381 wp2=0.102762
+ vsp2=0.0351857 vs1p2=0.424355 cbd=1.2209e-13 cbs=7.80917e-14 cg=3.97443e-12
+ cg_low=2.30304e-12 vcg=0.521776 wcg=0.110975 cgd=7.49023e-13 rg=58.8937
+ kd=0.46746 vtd=0.735217 alpha=1.28549 wd=0.0600085 vdsat0=0.089306
+ vdsat1=0.307124 lambda=0.0932125 dibl=0.0169418 rwire=0.287151
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mos VDD VSS
Nclamp VDD VSS VG rclamp_mos_fs85
.ends rclamp_mos
