* rclamp_mim behavioural view at ss85 (fet ss rc ll temp 85 rcx hrlc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.0023, discharge I-V 0.056, pf 0.12, p3 0.12, n2 0.035, p2 0.039, dn 0.076, detector C-V 0.0013, gate C-V 0.0061, rail C-V 0.15, current on the stiff rail steps 0.024, trip_shift 0.0965, rc_ratio 1.02, kp2_scale 0.805, gate at half of a 1.8 V step 0.36 ns, gate at half of a 2.7 V step 0.231 ns
* tcleak from: ssm40
* usrail calibration: cell rclamp_mim corner ss85 fitted_on d625598af6712596-1399 model e409e615e78c2e39-2e53
.model rclamp_mim_ss85 rclamp_beh
+ ileak=4.59518e-09 vref=1.2 vdibl=2.32544 tref=85 tcleak=0.062748
+ rdet=74177.1 cdet=1.94444e-12 cdet_low=2.06365e-12 vcdet=0.421889 wcdet=0.126856
+ crail0=1.50606e-14 crailj=2.21342e-12 pj=1.2 mj=0.4 vtrip=0.425089
+ vtrip0=0.014535 vsw=0.0375195 rtrip=0.764394 von=0.03 kpf=0.00738626
+ vtpf=0.805896 apf=1.67423 wpf=0.0906381 vspf=0.01 vs1pf=0.708691
+ kp3=0.0059163 vtp3=0.805163 ap3=1.68017 wp3=0.0909005 vsp3=0.01
+ vs1p3=0.688609 kn3=9.59766e-06 vtn3=0.613682 an3=1.47183 wn3=0.071913
+ vsn3=0.0779333 vs1n3=0.410558 kbl=5.56809e-06 vtbl=0.445438 abl=2.16831
+ kn2=0.00311367 vtn2=0.888334 an2=1.02676 wn2=0.0729715 vsn2=0.172242
+ vs1n2=0.426109 kp2=2.17232e-06 vtp2=0.857054 ap2=1.84188 wp2=0.102153
+ vsp2=0.0375405 vs1p2=0.419899 cbd=1.23396e-13 cbs=6.81687e-14 cg=3.96832e-12
+ cg_low=2.24989e-12 vcg=0.502194 wcg=0.11251 cgd=7.3449e-13 rg=49.3677
+ kd=0.520112 vtd=0.766326 alpha=1.20778 vdsat0=0.01 vdsat1=0.80037
+ lambda=0.0686835 dibl=0.0222553 rwire=0.283806
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mim VDD VSS
Nclamp VDD VSS VG rclamp_mim_ss85
.ends rclamp_mim
