* rclamp_mom behavioural view at sfm40 (fet sf rc hh temp -40 rcx hrhc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.062, discharge I-V 0.12, pf 0.067, p3 0.067, n2 0.046, p2 0.061, dn 0.094, detector C-V 0.0025, gate C-V 0.011, rail C-V 0.017, current on the stiff rail steps 0.075, trip_shift 0.188, rc_ratio 1.01, kp2_scale 0.986, gate at half of a 1.8 V step 0.455 ns, gate at half of a 2.7 V step 0.236 ns
* tcleak from: sf27
* usrail calibration: cell rclamp_mom corner sfm40 fitted_on 5b79c180e2d58d59-1493 model ce1e6e7f8738d299-306b
.model rclamp_mom_sfm40 rclamp_beh
+ ileak=3.05064e-12 vref=1.2 vdibl=1.10152 tref=-40 tcleak=0.0754008
+ rdet=136025 cdet=2.78634e-12 cdet_low=2.88617e-12 vcdet=0.19663 wcdet=0.02
+ crail0=9.38874e-13 crailj=1.10045e-12 pj=0.3 mj=0.3 vtrip=0.452917
+ vtrip0=-0.127097 vsw=0.0427604 rtrip=1.17116 von=0.03 kpf=0.0112039
+ vtpf=1.13846 apf=1.47489 wpf=0.0690909 vspf=0.0890154 vs1pf=0.762064
+ kp3=0.00899945 vtp3=1.13853 ap3=1.47577 wp3=0.0691064 vsp3=0.0986274
+ vs1p3=0.730303 kn3=1.85864e-05 vtn3=0.629672 an3=1.51027 wn3=0.0563577
+ vsn3=0.0827862 vs1n3=0.38459 kbl=1.15219e-05 vtbl=0.474283 abl=2.36227
+ kn2=0.00450153 vtn2=0.912637 an2=0.926659 wn2=0.0580006 vsn2=0.238143
+ vs1n2=0.366074 kp2=5.0538e-06 vtp2=1.09235 ap2=1.8532 wp2=0.0799614
+ vsp2=0.035434 vs1p2=0.434062 cbd=1.60341e-13 cbs=5.86509e-14 cg=4.22188e-12
+ cg_low=2.53905e-12 vcg=0.543467 wcg=0.066616 cgd=9.14219e-13 rg=55.3954
+ kd=0.696902 vtd=0.694342 alpha=1.4549 wd=0.0432326 vdsat0=0.200465
+ vdsat1=0.85839 lambda=0.041113 dibl=0.0177958 rwire=0.285455
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mom VDD VSS
Nclamp VDD VSS VG rclamp_mom_sfm40
.ends rclamp_mom
