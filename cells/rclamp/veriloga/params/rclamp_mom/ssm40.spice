* rclamp_mom behavioural view at ssm40 (fet ss rc ll temp -40 rcx hrlc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.054, discharge I-V 0.15, pf 0.066, p3 0.066, n2 0.045, p2 0.06, dn 0.2, detector C-V 0.0028, gate C-V 0.015, rail C-V 0.041, current on the stiff rail steps 0.093, trip_shift 0.201, rc_ratio 1.01, kp2_scale 0.963, gate at half of a 1.8 V step 0.395 ns, gate at half of a 2.7 V step 0.213 ns
* tcleak from: ss27
* usrail calibration: cell rclamp_mom corner ssm40 fitted_on 99322b24d5f58cb6-1493 model ce1e6e7f8738d299-306b
.model rclamp_mom_ssm40 rclamp_beh
+ ileak=1.96785e-12 vref=1.2 vdibl=0.919004 tref=-40 tcleak=0.0614264
+ rdet=98937.2 cdet=2.32933e-12 cdet_low=2.43962e-12 vcdet=0.211174 wcdet=0.0596108
+ crail0=2.27213e-13 crailj=1.82832e-12 pj=0.45 mj=0.25 vtrip=0.449547
+ vtrip0=-0.047972 vsw=0.0426709 rtrip=1.49781 von=0.03 kpf=0.0109778
+ vtpf=1.09719 apf=1.50045 wpf=0.0694932 vspf=0.0537414 vs1pf=0.782869
+ kp3=0.00872754 vtp3=1.09342 ap3=1.53016 wp3=0.0706531 vsp3=0.0103268
+ vs1p3=0.792386 kn3=1.56119e-05 vtn3=0.701453 an3=1.39808 wn3=0.051395
+ vsn3=0.124718 vs1n3=0.313549 kbl=9.61001e-06 vtbl=0.48504 abl=2.8176
+ kn2=0.00405871 vtn2=0.959673 an2=0.96674 wn2=0.0493256 vsn2=0.220067
+ vs1n2=0.367234 kp2=4.56917e-06 vtp2=1.05272 ap2=1.84616 wp2=0.0801688
+ vsp2=0.0371391 vs1p2=0.432398 cbd=1.31393e-13 cbs=4.73164e-14 cg=3.91617e-12
+ cg_low=2.2319e-12 vcg=0.595771 wcg=0.0505109 cgd=7.53847e-13 rg=47.8467
+ kd=0.336591 vtd=0.70913 alpha=1.52251 wd=0.0442741 vdsat0=0.0347799
+ vdsat1=1.48786 lambda=0.633532 dibl=0.00265328 rwire=0.285455
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mom VDD VSS
Nclamp VDD VSS VG rclamp_mom_ssm40
.ends rclamp_mom
