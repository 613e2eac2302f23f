* rclamp_mom behavioural view at sf85 (fet sf rc hh temp 85 rcx hrhc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.32, discharge I-V 0.056, pf 0.12, p3 0.12, n2 0.03, p2 0.072, dn 0.037, detector C-V 0.0011, gate C-V 0.0035, rail C-V 0.18, current on the stiff rail steps 0.069, trip_shift 0.0617, rc_ratio 1.01, kp2_scale 0.855, gate at half of a 1.8 V step 0.388 ns, gate at half of a 2.7 V step 0.24 ns
* tcleak from: sf27
* usrail calibration: cell rclamp_mom corner sf85 fitted_on 37921d4ee4c88d6d-1493 model ce1e6e7f8738d299-306b
.model rclamp_mom_sf85 rclamp_beh
+ ileak=1.41103e-08 vref=1.2 vdibl=1000 tref=85 tcleak=0.0584045
+ rdet=98220.6 cdet=2.78302e-12 cdet_low=2.89947e-12 vcdet=0.395011 wcdet=0.128327
+ crail0=1.35728e-12 crailj=6.10874e-13 pj=0.3 mj=0.7 vtrip=0.436038
+ vtrip0=-0.0615881 vsw=0.0411374 rtrip=0.419111 von=0.03 kpf=0.00718899
+ vtpf=0.824674 apf=1.73588 wpf=0.0924742 vspf=0.01 vs1pf=0.708686
+ kp3=0.00576072 vtp3=0.824052 ap3=1.74146 wp3=0.0927189 vsp3=0.01
+ vs1p3=0.689352 kn3=1.1438e-05 vtn3=0.544301 an3=1.52952 wn3=0.0744778
+ vsn3=0.0748029 vs1n3=0.449317 kbl=6.89263e-06 vtbl=0.427375 abl=1.94399
+ kn2=0.00359047 vtn2=0.850372 an2=0.975287 wn2=0.0820078 vsn2=0.209908
+ vs1n2=0.413199 kp2=2.45209e-06 vtp2=0.874535 ap2=1.93692 wp2=0.0982874
+ vsp2=0.043451 vs1p2=0.423606 cbd=1.51705e-13 cbs=8.12373e-14 cg=4.27021e-12
+ cg_low=2.57469e-12 vcg=0.446095 wcg=0.11329 cgd=8.89584e-13 rg=52.2366
+ kd=0.486073 vtd=0.671972 alpha=1.26719 wd=0.0598776 vdsat0=0.089137
+ vdsat1=0.424898 lambda=0.0931843 dibl=0.015215 rwire=0.285455
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mom VDD VSS
Nclamp VDD VSS VG rclamp_mom_sf85
.ends rclamp_mom
