* rclamp_mim behavioural view at ff27 (fet ff rc hh temp 27 rcx hrhc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.0042, discharge I-V 0.052, pf 0.12, p3 0.12, n2 0.04, p2 0.067, dn 0.069, detector C-V 0.0012, gate C-V 0.0064, rail C-V 0.072, current on the stiff rail steps 0.048, trip_shift 0.0876, rc_ratio 1.02, kp2_scale 0.807, gate at half of a 1.8 V step 0.351 ns, gate at half of a 2.7 V step 0.226 ns
* tcleak from: ff85
* usrail calibration: cell rclamp_mim corner ff27 fitted_on 8f3992d7ed6c2520-1399 model ce1e6e7f8738d299-306b
.model rclamp_mim_ff27 rclamp_beh
+ ileak=3.02821e-10 vref=1.2 vdibl=1.52203 tref=27 tcleak=0.0599424
+ rdet=114571 cdet=2.59336e-12 cdet_low=2.7117e-12 vcdet=0.37761 wcdet=0.1069
+ crail0=1.3013e-12 crailj=8.4081e-13 pj=0.3 mj=0.6 vtrip=0.438967
+ vtrip0=-0.0327486 vsw=0.0328006 rtrip=0.57904 von=0.03 kpf=0.00935025
+ vtpf=0.879839 apf=1.63524 wpf=0.0841165 vspf=0.01 vs1pf=0.780363
+ kp3=0.00749439 vtp3=0.879233 ap3=1.64117 wp3=0.0843767 vsp3=0.01
+ vs1p3=0.756153 kn3=1.5192e-05 vtn3=0.604026 an3=1.51444 wn3=0.0657794
+ vsn3=0.0798084 vs1n3=0.406458 kbl=8.80543e-06 vtbl=0.454777 abl=2.16995
+ kn2=0.00423471 vtn2=0.894993 an2=0.942577 wn2=0.0679552 vsn2=0.242799
+ vs1n2=0.386773 kp2=3.07435e-06 vtp2=0.90567 ap2=1.90554 wp2=0.0918521
+ vsp2=0.0334717 vs1p2=0.414055 cbd=1.52277e-13 cbs=8.23881e-14 cg=4.25155e-12
+ cg_low=2.60541e-12 vcg=0.509266 wcg=0.0906897 cgd=9.21393e-13 rg=46.3654
+ kd=0.77589 vtd=0.70259 alpha=1.52034 wd=0.0592649 vdsat0=0.0866385
+ vdsat1=1.45143 lambda=1.51641e-09 dibl=0.0216148 rwire=0.283806
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mim VDD VSS
Nclamp VDD VSS VG rclamp_mim_ff27
.ends rclamp_mim
