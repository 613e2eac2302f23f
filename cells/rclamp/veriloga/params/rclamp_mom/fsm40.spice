* rclamp_mom behavioural view at fsm40 (fet fs rc ll temp -40 rcx hrlc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.093, discharge I-V 0.15, pf 0.081, p3 0.081, n2 0.049, p2 0.058, dn 0.23, detector C-V 0.0023, gate C-V 0.016, rail C-V 0.082, current on the stiff rail steps 0.064, trip_shift 0.171, rc_ratio 1.01, kp2_scale 0.866, gate at half of a 1.8 V step 0.307 ns, gate at half of a 2.7 V step 0.198 ns
* tcleak from: fs27
* usrail calibration: cell rclamp_mom corner fsm40 fitted_on 8a57b150dfee8d4d-1493 model ce1e6e7f8738d299-306b
.model rclamp_mom_fsm40 rclamp_beh
+ ileak=1.89252e-12 vref=1.2 vdibl=0.733513 tref=-40 tcleak=0.0555257
+ rdet=98937.2 cdet=2.32808e-12 cdet_low=2.44884e-12 vcdet=0.291758 wcdet=0.0838584
+ crail0=2.08417e-13 crailj=1.89755e-12 pj=0.45 mj=0.25 vtrip=0.442734
+ vtrip0=0.0032858 vsw=0.0342874 rtrip=1.29363 von=0.03 kpf=0.0116883
+ vtpf=1.01024 apf=1.51224 wpf=0.0705344 vspf=0.0114235 vs1pf=0.842034
+ kp3=0.00937869 vtp3=1.01034 ap3=1.51275 wp3=0.07056 vsp3=0.0186
+ vs1p3=0.805933 kn3=1.76805e-05 vtn3=0.729752 an3=1.36752 wn3=0.0512526
+ vsn3=0.139644 vs1n3=0.297331 kbl=1.05774e-05 vtbl=0.490036 abl=2.97793
+ kn2=0.00425513 vtn2=0.97027 an2=0.961498 wn2=0.0471638 vsn2=0.231116
+ vs1n2=0.363374 kp2=4.31809e-06 vtp2=0.976423 ap2=1.89076 wp2=0.0808631
+ vsp2=0.0335265 vs1p2=0.430368 cbd=1.277e-13 cbs=5.49967e-14 cg=3.91416e-12
+ cg_low=2.28232e-12 vcg=0.60742 wcg=0.0411787 cgd=7.67321e-13 rg=46.8353
+ kd=0.960492 vtd=0.744032 alpha=1.76677 wd=0.0512087 vdsat0=0.0104069
+ vdsat1=2.24297 lambda=0.0078378 dibl=0.0178875 rwire=0.285455
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mom VDD VSS
Nclamp VDD VSS VG rclamp_mom_fsm40
.ends rclamp_mom
