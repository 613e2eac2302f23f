* rclamp_mim behavioural view at tt85 (fet tt rc tt temp 85 rcx nom): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.0026, discharge I-V 0.045, pf 0.12, p3 0.12, n2 0.031, p2 0.061, dn 0.06, detector C-V 0.00097, gate C-V 0.006, rail C-V 0.13, current on the stiff rail steps 0.042, trip_shift 0.0721, rc_ratio 1.02, kp2_scale 0.807, gate at half of a 1.8 V step 0.372 ns, gate at half of a 2.7 V step 0.251 ns
* tcleak from: tt27
* usrail calibration: cell rclamp_mim corner tt85 fitted_on 9cd07eb9f820258a-1399 model ce1e6e7f8738d299-306b
.model rclamp_mim_tt85 rclamp_beh
+ ileak=6.7158e-09 vref=1.2 vdibl=2.1018 tref=85 tcleak=0.0613165
+ rdet=86273.2 cdet=2.21694e-12 cdet_low=2.33614e-12 vcdet=0.446154 wcdet=0.125538
+ crail0=1.17521e-12 crailj=8.23881e-13 pj=0.3 mj=0.7 vtrip=0.429377
+ vtrip0=0.000399044 vsw=0.0403802 rtrip=0.510759 von=0.03 kpf=0.00763617
+ vtpf=0.768938 apf=1.74383 wpf=0.0942206 vspf=0.01 vs1pf=0.652105
+ kp3=0.00612151 vtp3=0.768652 ap3=1.74706 wp3=0.0943715 vsp3=0.01
+ vs1p3=0.639527 kn3=1.10519e-05 vtn3=0.593958 an3=1.48355 wn3=0.0731853
+ vsn3=0.0891214 vs1n3=0.408773 kbl=6.47478e-06 vtbl=0.439451 abl=2.10037
+ kn2=0.00361344 vtn2=0.885917 an2=0.976387 wn2=0.074705 vsn2=0.219906
+ vs1n2=0.351321 kp2=2.32223e-06 vtp2=0.826778 ap2=1.90771 wp2=0.099713
+ vsp2=0.0385623 vs1p2=0.415789 cbd=1.33304e-13 cbs=7.69389e-14 cg=4.1377e-12
+ cg_low=2.36636e-12 vcg=0.495451 wcg=0.119145 cgd=7.87038e-13 rg=31.6179
+ kd=0.67472 vtd=0.70214 alpha=1.46443 wd=0.0684609 vdsat0=0.0832492
+ vdsat1=1.38731 lambda=0.00934427 dibl=0.0201866 rwire=0.194901
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mim VDD VSS
Nclamp VDD VSS VG rclamp_mim_tt85
.ends rclamp_mim
