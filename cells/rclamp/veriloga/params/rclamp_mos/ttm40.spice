* rclamp_mos behavioural view at ttm40 (fet tt rc tt temp -40 rcx nom): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.069, discharge I-V 0.15, pf 0.072, p3 0.071, n2 0.048, p2 0.056, dn 0.16, detector C-V 0.028, gate C-V 0.013, rail C-V 0.058, current on the stiff rail steps 0.14, trip_shift 0.15, rc_ratio 1.04, kp2_scale 0.856, gate at half of a 1.8 V step 0.505 ns, gate at half of a 2.7 V step 0.271 ns
* tcleak from: tt27
* usrail calibration: cell rclamp_mos corner ttm40 fitted_on a77f080462c14106-13f3 model ce1e6e7f8738d299-306b
.model rclamp_mos_ttm40 rclamp_beh
+ ileak=3.40039e-12 vref=1.2 vdibl=0.794843 tref=-40 tcleak=0.0603012
+ rdet=117273 cdet=3.12557e-12 cdet_low=1.05897e-12 vcdet=0.496726 wcdet=0.0801945
+ crail0=1.25537e-12 crailj=6.47318e-13 pj=0.65 mj=0.7 vtrip=0.453748
+ vtrip0=-0.0568954 vsw=0.0421509 rtrip=0.985322 von=0.03 kpf=0.0118006
+ vtpf=1.07352 apf=1.51202 wpf=0.0707952 vspf=0.0321471 vs1pf=0.729307
+ kp3=0.00949864 vtp3=1.07446 ap3=1.49646 wp3=0.0697742 vsp3=0.0729949
+ vs1p3=0.678584 kn3=1.77913e-05 vtn3=0.676919 an3=1.44618 wn3=0.0533337
+ vsn3=0.105044 vs1n3=0.331323 kbl=1.07414e-05 vtbl=0.481663 abl=2.63524
+ kn2=0.00450686 vtn2=0.938786 an2=0.945371 wn2=0.0514659 vsn2=0.236009
+ vs1n2=0.297969 kp2=4.17941e-06 vtp2=1.03857 ap2=1.8253 wp2=0.0790185
+ vsp2=0.0368237 vs1p2=0.395056 cbd=1.41162e-13 cbs=5.47494e-14 cg=4.0851e-12
+ cg_low=2.34802e-12 vcg=0.587375 wcg=0.0601587 cgd=8.08407e-13 rg=53.7476
+ kd=0.46107 vtd=0.713848 alpha=1.35605 wd=0.039899 vdsat0=0.355416
+ vdsat1=0.405869 lambda=0.286653 dibl=0.006671 rwire=0.197487
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mos VDD VSS
Nclamp VDD VSS VG rclamp_mos_ttm40
.ends rclamp_mos
