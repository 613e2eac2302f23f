* rclamp_mim behavioural view at sfm40 (fet sf rc hh temp -40 rcx hrhc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.12, discharge I-V 0.13, pf 0.066, p3 0.068, n2 0.046, p2 0.062, dn 0.095, detector C-V 0.0027, gate C-V 0.011, rail C-V 0.021, current on the stiff rail steps 0.091, trip_shift 0.202, rc_ratio 1.03, kp2_scale 0.91, gate at half of a 1.8 V step 0.466 ns, gate at half of a 2.7 V step 0.246 ns
* tcleak from: sf27
* usrail calibration: cell rclamp_mim corner sfm40 fitted_on 4737bba5f44a254c-1399 model ce1e6e7f8738d299-306b
.model rclamp_mim_sfm40 rclamp_beh
+ ileak=2.78686e-12 vref=1.2 vdibl=1.13398 tref=-40 tcleak=0.0767279
+ rdet=136025 cdet=2.59569e-12 cdet_low=2.69598e-12 vcdet=0.196686 wcdet=0.02
+ crail0=7.95455e-13 crailj=1.23254e-12 pj=0.3 mj=0.25 vtrip=0.452917
+ vtrip0=-0.127098 vsw=0.0427604 rtrip=1.26041 von=0.03 kpf=0.0113315
+ vtpf=1.14358 apf=1.45646 wpf=0.0690455 vspf=0.0931313 vs1pf=0.760963
+ kp3=0.00883921 vtp3=1.13209 ap3=1.52535 wp3=0.0711329 vsp3=0.01
+ vs1p3=0.799876 kn3=1.82507e-05 vtn3=0.630148 an3=1.50839 wn3=0.0567364
+ vsn3=0.0789939 vs1n3=0.377006 kbl=1.11024e-05 vtbl=0.476122 abl=2.3265
+ kn2=0.0044881 vtn2=0.912647 an2=0.926612 wn2=0.0580258 vsn2=0.23805
+ vs1n2=0.367693 kp2=4.44315e-06 vtp2=1.09619 ap2=1.80118 wp2=0.0782545
+ vsp2=0.0366128 vs1p2=0.393205 cbd=1.6037e-13 cbs=6.04509e-14 cg=4.22223e-12
+ cg_low=2.5391e-12 vcg=0.543499 wcg=0.0666271 cgd=9.14256e-13 rg=53.6793
+ kd=0.358493 vtd=0.681659 alpha=1.34826 wd=0.0400365 vdsat0=0.182626
+ vdsat1=0.698722 lambda=0.49371 dibl=0.00743717 rwire=0.283806
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mim VDD VSS
Nclamp VDD VSS VG rclamp_mim_sfm40
.ends rclamp_mim
