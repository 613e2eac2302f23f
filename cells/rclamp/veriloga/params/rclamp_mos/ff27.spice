* rclamp_mos behavioural view at ff27 (fet ff rc hh temp 27 rcx hrhc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.0038, discharge I-V 0.052, pf 0.12, p3 0.12, n2 0.04, p2 0.067, dn 0.07, detector C-V 0.012, gate C-V 0.0063, rail C-V 0.074, current on the stiff rail steps 0.052, trip_shift 0.0886, rc_ratio 1.04, kp2_scale 0.802, gate at half of a 1.8 V step 0.433 ns, gate at half of a 2.7 V step 0.249 ns
* tcleak from: ff85
* usrail calibration: cell rclamp_mos corner ff27 fitted_on a1c1e756646a4132-13f3 model ce1e6e7f8738d299-306b
.model rclamp_mos_ff27 rclamp_beh
+ ileak=3.03604e-10 vref=1.2 vdibl=1.52043 tref=27 tcleak=0.0598989
+ rdet=114571 cdet=3.13566e-12 cdet_low=1.0948e-12 vcdet=0.42262 wcdet=0.11013
+ crail0=1.50965e-12 crailj=5.34669e-13 pj=0.3 mj=0.7 vtrip=0.438966
+ vtrip0=-0.0327482 vsw=0.032801 rtrip=0.587166 von=0.03 kpf=0.00935042
+ vtpf=0.879836 apf=1.63522 wpf=0.0841164 vspf=0.01 vs1pf=0.780748
+ kp3=0.00749401 vtp3=0.879237 ap3=1.64111 wp3=0.0843739 vsp3=0.01
+ vs1p3=0.756444 kn3=1.47463e-05 vtn3=0.592859 an3=1.56542 wn3=0.0652598
+ vsn3=0.01 vs1n3=0.453379 kbl=8.78108e-06 vtbl=0.455048 abl=2.16437
+ kn2=0.0042242 vtn2=0.894961 an2=0.942601 wn2=0.0679817 vsn2=0.242669
+ vs1n2=0.387927 kp2=3.04986e-06 vtp2=0.905958 ap2=1.90203 wp2=0.0917187
+ vsp2=0.0336643 vs1p2=0.411838 cbd=1.5209e-13 cbs=8.24971e-14 cg=4.24658e-12
+ cg_low=2.60554e-12 vcg=0.508576 wcg=0.0903741 cgd=9.21387e-13 rg=53.6015
+ kd=0.77334 vtd=0.70254 alpha=1.51933 wd=0.0592261 vdsat0=0.0866493
+ vdsat1=1.44533 lambda=1.97451e-09 dibl=0.0216148 rwire=0.287151
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mos VDD VSS
Nclamp VDD VSS VG rclamp_mos_ff27
.ends rclamp_mos
