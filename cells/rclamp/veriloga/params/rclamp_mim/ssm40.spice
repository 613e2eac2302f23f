* rclamp_mim behavioural view at ssm40 (fet ss rc ll temp -40 rcx hrlc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.1, discharge I-V 0.049, pf 0.068, p3 0.067, n2 0.046, p2 0.058, dn 0.19, detector C-V 0.0034, gate C-V 0.015, rail C-V 0.042, current on the stiff rail steps 0.038, trip_shift 0.223, rc_ratio 1.02, kp2_scale 0.898, gate at half of a 1.8 V step 0.413 ns, gate at half of a 2.7 V step 0.226 ns
* tcleak from: ss85
* usrail calibration: cell rclamp_mim corner ssm40 fitted_on 857c5101e76a24a9-1399 model e409e615e78c2e39-2e53
.model rclamp_mim_ssm40 rclamp_beh
+ ileak=1.80267e-12 vref=1.2 vdibl=0.940249 tref=-40 tcleak=0.062748
+ rdet=98937.2 cdet=1.94748e-12 cdet_low=2.05791e-12 vcdet=0.211364 wcdet=0.0595387
+ crail0=1.42591e-13 crailj=1.88344e-12 pj=0.55 mj=0.25 vtrip=0.444307
+ vtrip0=-0.0479316 vsw=0.0426709 rtrip=1.64785 von=0.03 kpf=0.0111619
+ vtpf=1.10556 apf=1.47093 wpf=0.0692061 vspf=0.0572591 vs1pf=0.779413
+ kp3=0.00891707 vtp3=1.1033 ap3=1.48132 wp3=0.0692834 vsp3=0.0579127
+ vs1p3=0.752647 kn3=1.53649e-05 vtn3=0.698567 an3=1.42585 wn3=0.0524408
+ vsn3=0.0947321 vs1n3=0.333733 kbl=9.20755e-06 vtbl=0.488414 abl=2.75299
+ kn2=0.00400462 vtn2=0.954441 an2=0.983544 wn2=0.0496169 vsn2=0.193129
+ vs1n2=0.385846 kp2=4.08991e-06 vtp2=1.05461 ap2=1.81035 wp2=0.0788951
+ vsp2=0.0385108 vs1p2=0.401096 cbd=1.31427e-13 cbs=4.74083e-14 cg=3.91649e-12
+ cg_low=2.23194e-12 vcg=0.595788 wcg=0.0505317 cgd=7.53874e-13 rg=51.0629
+ kd=0.557259 vtd=0.832291 alpha=1.09658 vdsat0=0.077888 vdsat1=0.69706
+ lambda=0.20134 dibl=0.0133997 rwire=0.283806
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mim VDD VSS
Nclamp VDD VSS VG rclamp_mim_ssm40
.ends rclamp_mim
