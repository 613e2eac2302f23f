* rclamp_mos behavioural view at ssm40 (fet ss rc ll temp -40 rcx hrlc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.048, discharge I-V 0.15, pf 0.068, p3 0.066, n2 0.046, p2 0.058, dn 0.2, detector C-V 0.03, gate C-V 0.015, rail C-V 0.045, current on the stiff rail steps 0.091, trip_shift 0.123, rc_ratio 0.984, kp2_scale 1.02, gate at half of a 1.8 V step 0.515 ns, gate at half of a 2.7 V step 0.257 ns
* tcleak from: ss27
* usrail calibration: cell rclamp_mos corner ssm40 fitted_on ab8424805e6840bb-13f3 model ce1e6e7f8738d299-306b
.model rclamp_mos_ssm40 rclamp_beh
+ ileak=2.30681e-12 vref=1.2 vdibl=0.907664 tref=-40 tcleak=0.0590381
+ rdet=98937.2 cdet=3.11172e-12 cdet_low=1.04504e-12 vcdet=0.513043 wcdet=0.0783463
+ crail0=1.23013e-12 crailj=7.65641e-13 pj=0.65 mj=0.7 vtrip=0.449547
+ vtrip0=-0.0479723 vsw=0.0426709 rtrip=0 von=0.03 kpf=0.011054
+ vtpf=1.10027 apf=1.49019 wpf=0.0695889 vspf=0.0569863 vs1pf=0.782059
+ kp3=0.00872684 vtp3=1.09342 ap3=1.53012 wp3=0.0706511 vsp3=0.0103268
+ vs1p3=0.792109 kn3=1.53839e-05 vtn3=0.70239 an3=1.39473 wn3=0.0516034
+ vsn3=0.121909 vs1n3=0.307362 kbl=9.26116e-06 vtbl=0.486523 abl=2.78186
+ kn2=0.00403656 vtn2=0.959582 an2=0.966697 wn2=0.0493434 vsn2=0.219818
+ vs1n2=0.369781 kp2=4.63603e-06 vtp2=1.05708 ap2=1.79218 wp2=0.0784359
+ vsp2=0.0382556 vs1p2=0.393363 cbd=1.3142e-13 cbs=4.73414e-14 cg=3.90929e-12
+ cg_low=2.22934e-12 vcg=0.595535 wcg=0.0502333 cgd=7.56607e-13 rg=63.2692
+ kd=0.285946 vtd=0.707327 alpha=1.47469 wd=0.0428998 vdsat0=0.0142779
+ vdsat1=1.30708 lambda=0.778711 dibl=9.37873e-07 rwire=0.287151
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mos VDD VSS
Nclamp VDD VSS VG rclamp_mos_ssm40
.ends rclamp_mos
