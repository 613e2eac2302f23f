* rclamp_mos behavioural view at ss27 (fet ss rc ll temp 27 rcx hrlc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.0032, discharge I-V 0.05, pf 0.11, p3 0.11, n2 0.037, p2 0.052, dn 0.12, detector C-V 0.015, gate C-V 0.0097, rail C-V 0.066, current on the stiff rail steps 0.051, trip_shift 0.14, rc_ratio 1.03, kp2_scale 0.823, gate at half of a 1.8 V step 0.454 ns, gate at half of a 2.7 V step 0.252 ns
* tcleak from: ss85
* usrail calibration: cell rclamp_mos corner ss27 fitted_on 2855b92078744243-13f3 model ce1e6e7f8738d299-306b
.model rclamp_mos_ss27 rclamp_beh
+ ileak=1.20472e-10 vref=1.2 vdibl=1.79852 tref=27 tcleak=0.0627851
+ rdet=84785.9 cdet=3.09145e-12 cdet_low=1.06382e-12 vcdet=0.454267 wcdet=0.10754
+ crail0=1.27392e-12 crailj=7.59155e-13 pj=0.5 mj=0.7 vtrip=0.450593
+ vtrip0=-0.0360519 vsw=0.0300625 rtrip=1.1134 von=0.03 kpf=0.00856239
+ vtpf=0.928313 apf=1.65089 wpf=0.0830072 vspf=0.01 vs1pf=0.758274
+ kp3=0.00685589 vtp3=0.927656 ap3=1.65671 wp3=0.0832413 vsp3=0.01
+ vs1p3=0.734907 kn3=1.17127e-05 vtn3=0.655399 an3=1.43252 wn3=0.0627997
+ vsn3=0.108914 vs1n3=0.356581 kbl=6.77029e-06 vtbl=0.461949 abl=2.41113
+ kn2=0.00354831 vtn2=0.929671 an2=0.984479 wn2=0.0627524 vsn2=0.214016
+ vs1n2=0.390523 kp2=2.76102e-06 vtp2=0.949715 ap2=1.83374 wp2=0.0933942
+ vsp2=0.0353474 vs1p2=0.416097 cbd=1.2628e-13 cbs=6.03281e-14 cg=3.93971e-12
+ cg_low=2.23366e-12 vcg=0.54535 wcg=0.089295 cgd=7.48153e-13 rg=57.7759
+ kd=0.691765 vtd=0.721677 alpha=1.53784 wd=0.0593415 vdsat0=0.0809164
+ vdsat1=1.48722 lambda=0.0149225 dibl=0.018617 rwire=0.287151
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mos VDD VSS
Nclamp VDD VSS VG rclamp_mos_ss27
.ends rclamp_mos
