* rclamp_mim behavioural view at ss27 (fet ss rc ll temp 27 rcx hrlc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.0039, discharge I-V 0.05, pf 0.11, p3 0.11, n2 0.037, p2 0.051, dn 0.12, detector C-V 0.0022, gate C-V 0.0097, rail C-V 0.068, current on the stiff rail steps 0.048, trip_shift 0.151, rc_ratio 1.02, kp2_scale 0.833, gate at half of a 1.8 V step 0.383 ns, gate at half of a 2.7 V step 0.23 ns
* tcleak from: ss85
* usrail calibration: cell rclamp_mim corner ss27 fitted_on 06adcca101852631-1399 model ce1e6e7f8738d299-306b
.model rclamp_mim_ss27 rclamp_beh
+ ileak=1.19807e-10 vref=1.2 vdibl=1.80454 tref=27 tcleak=0.0628772
+ rdet=84785.9 cdet=1.94536e-12 cdet_low=2.06218e-12 vcdet=0.324112 wcdet=0.100515
+ crail0=9.25807e-13 crailj=1.09394e-12 pj=0.95 mj=0.7 vtrip=0.450593
+ vtrip0=-0.036052 vsw=0.0300625 rtrip=1.20169 von=0.03 kpf=0.00856207
+ vtpf=0.928308 apf=1.65092 wpf=0.0830047 vspf=0.01 vs1pf=0.757907
+ kp3=0.00685622 vtp3=0.927652 ap3=1.65677 wp3=0.0832443 vsp3=0.01
+ vs1p3=0.734642 kn3=1.17272e-05 vtn3=0.655297 an3=1.43293 wn3=0.062771
+ vsn3=0.109114 vs1n3=0.357157 kbl=6.78915e-06 vtbl=0.461803 abl=2.41394
+ kn2=0.00355652 vtn2=0.929749 an2=0.984441 wn2=0.0627405 vsn2=0.214155
+ vs1n2=0.389572 kp2=2.80116e-06 vtp2=0.949448 ap2=1.837 wp2=0.0935263
+ vsp2=0.0352183 vs1p2=0.418251 cbd=1.26286e-13 cbs=6.03656e-14 cg=3.94418e-12
+ cg_low=2.2336e-12 vcg=0.545909 wcg=0.0895176 cgd=7.48156e-13 rg=50.924
+ kd=0.680245 vtd=0.720683 alpha=1.54415 wd=0.0595782 vdsat0=0.082433
+ vdsat1=1.48835 lambda=0.0239753 dibl=0.0184795 rwire=0.283806
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mim VDD VSS
Nclamp VDD VSS VG rclamp_mim_ss27
.ends rclamp_mim
