* rclamp_mom behavioural view at ttm40 (fet tt rc tt temp -40 rcx nom): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.065, discharge I-V 0.14, pf 0.071, p3 0.071, n2 0.047, p2 0.057, dn 0.16, detector C-V 0.0028, gate C-V 0.013, rail C-V 0.053, current on the stiff rail steps 0.099, trip_shift 0.172, rc_ratio 1.01, kp2_scale 0.941, gate at half of a 1.8 V step 0.411 ns, gate at half of a 2.7 V step 0.246 ns
* tcleak from: tt27
* usrail calibration: cell rclamp_mom corner ttm40 fitted_on 95c907a0da4e8d01-1493 model ce1e6e7f8738d299-306b
.model rclamp_mom_ttm40 rclamp_beh
+ ileak=3.73376e-12 vref=1.2 vdibl=0.817261 tref=-40 tcleak=0.0588984
+ rdet=117273 cdet=2.13218e-12 cdet_low=2.24674e-12 vcdet=0.229716 wcdet=0.0710719
+ crail0=1.11273e-13 crailj=1.85161e-12 pj=0.4 mj=0.2 vtrip=0.453748
+ vtrip0=-0.0568957 vsw=0.042151 rtrip=1.13243 von=0.03 kpf=0.011826
+ vtpf=1.07412 apf=1.49802 wpf=0.0698496 vspf=0.0637754 vs1pf=0.702001
+ kp3=0.00949934 vtp3=1.07446 ap3=1.49647 wp3=0.0697748 vsp3=0.0730302
+ vs1p3=0.678792 kn3=1.80473e-05 vtn3=0.676064 an3=1.44957 wn3=0.0530955
+ vsn3=0.107541 vs1n3=0.337695 kbl=1.11081e-05 vtbl=0.480151 abl=2.66844
+ kn2=0.00452966 vtn2=0.938824 an2=0.945426 wn2=0.0514406 vsn2=0.236205
+ vs1n2=0.29525 kp2=4.78041e-06 vtp2=1.03452 ap2=1.87466 wp2=0.0805685
+ vsp2=0.0357397 vs1p2=0.429765 cbd=1.4112e-13 cbs=5.47323e-14 cg=4.08898e-12
+ cg_low=2.3479e-12 vcg=0.587654 wcg=0.0603314 cgd=8.08381e-13 rg=37.4866
+ kd=0.492342 vtd=0.711487 alpha=1.43412 wd=0.0421363 vdsat0=0.323109
+ vdsat1=0.94893 lambda=0.300328 dibl=0.00743763 rwire=0.196172
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mom VDD VSS
Nclamp VDD VSS VG rclamp_mom_ttm40
.ends rclamp_mom
