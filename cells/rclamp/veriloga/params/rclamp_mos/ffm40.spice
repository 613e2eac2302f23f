* rclamp_mos behavioural view at ffm40 (fet ff rc hh temp -40 rcx hrhc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.048, discharge I-V 0.14, pf 0.081, p3 0.081, n2 0.05, p2 0.055, dn 0.12, detector C-V 0.025, gate C-V 0.011, rail C-V 0.065, current on the stiff rail steps 0.071, trip_shift 0.149, rc_ratio 1.05, kp2_scale 0.831, gate at half of a 1.8 V step 0.494 ns, gate at half of a 2.7 V step 0.255 ns
* tcleak from: ff27
* usrail calibration: cell rclamp_mos corner ffm40 fitted_on 1d9353256f554184-13f3 model ce1e6e7f8738d299-306b
.model rclamp_mos_ffm40 rclamp_beh
+ ileak=2.72109e-12 vref=1.2 vdibl=0.868436 tref=-40 tcleak=0.0703685
+ rdet=136025 cdet=3.15001e-12 cdet_low=1.08567e-12 vcdet=0.482483 wcdet=0.0803535
+ crail0=1.46027e-12 crailj=5.22965e-13 pj=0.6 mj=0.7 vtrip=0.448404
+ vtrip0=-0.0608315 vsw=0.0469802 rtrip=0.936921 von=0.03 kpf=0.0118477
+ vtpf=1.04584 apf=1.49688 wpf=0.0703149 vspf=0.0285931 vs1pf=0.832511
+ kp3=0.00947276 vtp3=1.04398 ap3=1.50433 wp3=0.0702559 vsp3=0.0316763
+ vs1p3=0.800981 kn3=2.01439e-05 vtn3=0.652412 an3=1.48405 wn3=0.0550116
+ vsn3=0.0889954 vs1n3=0.360473 kbl=1.19795e-05 vtbl=0.478593 abl=2.465
+ kn2=0.00469484 vtn2=0.923142 an2=0.917342 wn2=0.0545999 vsn2=0.253192
+ vs1n2=0.361983 kp2=4.26898e-06 vtp2=1.02092 ap2=1.83674 wp2=0.0787799
+ vsp2=0.035469 vs1p2=0.390396 cbd=1.56416e-13 cbs=6.95086e-14 cg=4.2259e-12
+ cg_low=2.59892e-12 vcg=0.565767 wcg=0.0618019 cgd=9.28847e-13 rg=58.5058
+ kd=1.00341 vtd=0.706002 alpha=1.7342 wd=0.0509083 vdsat0=0.01
+ vdsat1=2.11783 lambda=3.96293e-10 dibl=0.0214957 rwire=0.287151
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mos VDD VSS
Nclamp VDD VSS VG rclamp_mos_ffm40
.ends rclamp_mos
