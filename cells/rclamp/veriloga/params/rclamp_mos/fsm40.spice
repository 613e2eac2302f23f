* rclamp_mos behavioural view at fsm40 (fet fs rc ll temp -40 rcx hrlc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.076, discharge I-V 0.15, pf 0.083, p3 0.081, n2 0.049, p2 0.056, dn 0.23, detector C-V 0.026, gate C-V 0.016, rail C-V 0.089, current on the stiff rail steps 0.069, trip_shift 0.176, rc_ratio 1.04, kp2_scale 0.806, gate at half of a 1.8 V step 0.429 ns, gate at half of a 2.7 V step 0.235 ns
* tcleak from: fs27
* usrail calibration: cell rclamp_mos corner fsm40 fitted_on b8e1bef468614152-13f3 model ce1e6e7f8738d299-306b
.model rclamp_mos_fsm40 rclamp_beh
+ ileak=2.23148e-12 vref=1.2 vdibl=0.760207 tref=-40 tcleak=0.0530649
+ rdet=98937.2 cdet=3.10904e-12 cdet_low=1.06718e-12 vcdet=0.524606 wcdet=0.0781053
+ crail0=1.23106e-12 crailj=8.03822e-13 pj=0.7 mj=0.7 vtrip=0.442735
+ vtrip0=0.00328552 vsw=0.0342874 rtrip=1.33154 von=0.03 kpf=0.0117064
+ vtpf=1.01096 apf=1.51001 wpf=0.070621 vspf=0.0130289 vs1pf=0.841115
+ kp3=0.00937783 vtp3=1.01033 ap3=1.51273 wp3=0.0705587 vsp3=0.0186036
+ vs1p3=0.805653 kn3=1.74123e-05 vtn3=0.730379 an3=1.36404 wn3=0.0513152
+ vsn3=0.13658 vs1n3=0.291185 kbl=1.01807e-05 vtbl=0.491101 abl=2.94434
+ kn2=0.00423109 vtn2=0.970199 an2=0.961422 wn2=0.0471805 vsn2=0.230868
+ vs1n2=0.36603 kp2=3.86536e-06 vtp2=0.981041 ap2=1.83663 wp2=0.0791854
+ vsp2=0.0352591 vs1p2=0.394385 cbd=1.27719e-13 cbs=5.57233e-14 cg=3.90763e-12
+ cg_low=2.28041e-12 vcg=0.607071 wcg=0.0403152 cgd=7.69561e-13 rg=58.509
+ kd=1.00038 vtd=0.744765 alpha=1.75645 wd=0.0509452 vdsat0=0.193397
+ vdsat1=2.16513 lambda=7.60162e-14 dibl=0.0169172 rwire=0.287151
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mos VDD VSS
Nclamp VDD VSS VG rclamp_mos_fsm40
.ends rclamp_mos
