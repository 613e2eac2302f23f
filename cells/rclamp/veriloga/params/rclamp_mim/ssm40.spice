* rclamp_mim behavioural view at ssm40 (fet ss rc ll temp -40 rcx hrlc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.1, discharge I-V 0.14, pf 0.067, p3 0.066, n2 0.045, p2 0.058, dn 0.2, detector C-V 0.0034, gate C-V 0.015, rail C-V 0.042, current on the stiff rail steps 0.066, trip_shift 0.217, rc_ratio 1.02, kp2_scale 0.895, gate at half of a 1.8 V step 0.413 ns, gate at half of a 2.7 V step 0.226 ns
* tcleak from: ss27
* usrail calibration: cell rclamp_mim corner ssm40 fitted_on 857c5101e76a24a9-1399 model ce1e6e7f8738d299-306b
.model rclamp_mim_ssm40 rclamp_beh
+ ileak=1.80267e-12 vref=1.2 vdibl=0.940249 tref=-40 tcleak=0.062636
+ rdet=98937.2 cdet=1.94748e-12 cdet_low=2.05791e-12 vcdet=0.211364 wcdet=0.0595387
+ crail0=8.74332e-13 crailj=1.13603e-12 pj=1.1 mj=0.7 vtrip=0.449547
+ vtrip0=-0.047972 vsw=0.0426709 rtrip=1.61589 von=0.03 kpf=0.0110374
+ vtpf=1.09962 apf=1.49237 wpf=0.069567 vspf=0.0563513 vs1pf=0.781748
+ kp3=0.00872741 vtp3=1.09342 ap3=1.53015 wp3=0.0706527 vsp3=0.0103347
+ vs1p3=0.791785 kn3=1.50365e-05 vtn3=0.690356 an3=1.44129 wn3=0.0509404
+ vsn3=0.115055 vs1n3=0.314285 kbl=9.26686e-06 vtbl=0.486402 abl=2.78141
+ kn2=0.0040469 vtn2=0.959627 an2=0.966709 wn2=0.049335 vsn2=0.219939
+ vs1n2=0.368693 kp2=4.07265e-06 vtp2=1.05677 ap2=1.79605 wp2=0.0785619
+ vsp2=0.038181 vs1p2=0.396111 cbd=1.31427e-13 cbs=4.74083e-14 cg=3.91649e-12
+ cg_low=2.23194e-12 vcg=0.595788 wcg=0.0505317 cgd=7.53874e-13 rg=56.9233
+ kd=0.611514 vtd=0.727497 alpha=1.4975 wd=0.0435848 vdsat0=0.01
+ vdsat1=1.07843 lambda=0.0871376 dibl=0.0132423 rwire=0.283806
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mim VDD VSS
Nclamp VDD VSS VG rclamp_mim_ssm40
.ends rclamp_mim
