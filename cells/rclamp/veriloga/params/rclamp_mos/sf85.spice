* rclamp_mos behavioural view at sf85 (fet sf rc hh temp 85 rcx hrhc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.32, discharge I-V 0.048, pf 0.12, p3 0.12, n2 0.03, p2 0.074, dn 0.037, detector C-V 0.0064, gate C-V 0.0035, rail C-V 0.2, current on the stiff rail steps 0.048, trip_shift 0.0748, rc_ratio 1.04, kp2_scale 0.808, gate at half of a 1.8 V step 0.46 ns, gate at half of a 2.7 V step 0.268 ns
* tcleak from: sf27
* usrail calibration: cell rclamp_mos corner sf85 fitted_on 052412ea6d3b4172-13f3 model ce1e6e7f8738d299-306b
.model rclamp_mos_sf85 rclamp_beh
+ ileak=1.41104e-08 vref=1.2 vdibl=1000 tref=85 tcleak=0.0584042
+ rdet=98221.4 cdet=3.14099e-12 cdet_low=1.04468e-12 vcdet=0.355081 wcdet=0.145368
+ crail0=1.4767e-12 crailj=4.02857e-13 pj=0.3 mj=0.7 vtrip=0.43604
+ vtrip0=-0.0615892 vsw=0.041137 rtrip=0.508359 von=0.03 kpf=0.00718797
+ vtpf=0.824623 apf=1.73604 wpf=0.0924771 vspf=0.01 vs1pf=0.70864
+ kp3=0.0057604 vtp3=0.824047 ap3=1.74147 wp3=0.0927188 vsp3=0.01
+ vs1p3=0.689213 kn3=1.12188e-05 vtn3=0.544922 an3=1.52634 wn3=0.0752294
+ vsn3=0.0712796 vs1n3=0.439429 kbl=6.69289e-06 vtbl=0.429561 abl=1.91333
+ kn2=0.00357333 vtn2=0.850181 an2=0.975539 wn2=0.0820744 vsn2=0.209568
+ vs1n2=0.41553 kp2=2.2593e-06 vtp2=0.879092 ap2=1.89279 wp2=0.0967719
+ vsp2=0.0460869 vs1p2=0.399105 cbd=1.51725e-13 cbs=8.16591e-14 cg=4.2646e-12
+ cg_low=2.57407e-12 vcg=0.445479 wcg=0.112864 cgd=8.90817e-13 rg=54.2011
+ kd=0.657907 vtd=0.667284 alpha=1.46327 wd=0.0686449 vdsat0=0.0811309
+ vdsat1=1.29027 lambda=1.69298e-05 dibl=0.0204198 rwire=0.287151
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mos VDD VSS
Nclamp VDD VSS VG rclamp_mos_sf85
.ends rclamp_mos
