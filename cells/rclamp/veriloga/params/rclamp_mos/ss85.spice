* rclamp_mos behavioural view at ss85 (fet ss rc ll temp 85 rcx hrlc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.0023, discharge I-V 0.044, pf 0.12, p3 0.12, n2 0.031, p2 0.041, dn 0.079, detector C-V 0.0079, gate C-V 0.0061, rail C-V 0.095, current on the stiff rail steps 0.042, trip_shift 0.089, rc_ratio 1.03, kp2_scale 0.796, gate at half of a 1.8 V step 0.409 ns, gate at half of a 2.7 V step 0.248 ns
* tcleak from: ss27
* usrail calibration: cell rclamp_mos corner ss85 fitted_on f8dd2c0b6d6f41a8-13f3 model ce1e6e7f8738d299-306b
.model rclamp_mos_ss85 rclamp_beh
+ ileak=4.59604e-09 vref=1.2 vdibl=2.32488 tref=85 tcleak=0.0627851
+ rdet=74177.1 cdet=3.09212e-12 cdet_low=1.04206e-12 vcdet=0.397975 wcdet=0.139257
+ crail0=1.31263e-12 crailj=7.65975e-13 pj=0.3 mj=0.7 vtrip=0.428594
+ vtrip0=0.00752211 vsw=0.0375195 rtrip=0.710791 von=0.03 kpf=0.00707725
+ vtpf=0.793091 apf=1.73668 wpf=0.092838 vspf=0.01 vs1pf=0.703845
+ kp3=0.00566985 vtp3=0.792469 ap3=1.74195 wp3=0.0930669 vsp3=0.01
+ vs1p3=0.683535 kn3=9.69534e-06 vtn3=0.619266 an3=1.44442 wn3=0.0717461
+ vsn3=0.1027 vs1n3=0.390914 kbl=5.5632e-06 vtbl=0.444579 abl=2.1773
+ kn2=0.00318121 vtn2=0.902655 an2=0.994912 wn2=0.0729365 vsn2=0.205516
+ vs1n2=0.407837 kp2=2.14544e-06 vtp2=0.857021 ap2=1.84087 wp2=0.101999
+ vsp2=0.0374787 vs1p2=0.420087 cbd=1.2339e-13 cbs=6.81666e-14 cg=3.96387e-12
+ cg_low=2.25015e-12 vcg=0.501539 wcg=0.112168 cgd=7.34486e-13 rg=54.9685
+ kd=0.579859 vtd=0.710697 alpha=1.43919 wd=0.0669752 vdsat0=0.0813009
+ vdsat1=1.23033 lambda=0.0252659 dibl=0.0182971 rwire=0.287151
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mos VDD VSS
Nclamp VDD VSS VG rclamp_mos_ss85
.ends rclamp_mos
