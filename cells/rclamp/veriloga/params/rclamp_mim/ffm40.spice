* rclamp_mim behavioural view at ffm40 (fet ff rc hh temp -40 rcx hrhc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.071, discharge I-V 0.14, pf 0.081, p3 0.081, n2 0.05, p2 0.055, dn 0.12, detector C-V 0.0021, gate C-V 0.011, rail C-V 0.064, current on the stiff rail steps 0.067, trip_shift 0.155, rc_ratio 1.02, kp2_scale 0.841, gate at half of a 1.8 V step 0.379 ns, gate at half of a 2.7 V step 0.224 ns
* tcleak from: ff27
* usrail calibration: cell rclamp_mim corner ffm40 fitted_on 336b26a4f8572572-1399 model ce1e6e7f8738d299-306b
.model rclamp_mim_ffm40 rclamp_beh
+ ileak=2.08889e-12 vref=1.2 vdibl=0.883005 tref=-40 tcleak=0.0742763
+ rdet=136025 cdet=2.59468e-12 cdet_low=2.71198e-12 vcdet=0.253883 wcdet=0.0786968
+ crail0=9.15643e-13 crailj=1.18631e-12 pj=0.3 mj=0.3 vtrip=0.448404
+ vtrip0=-0.0608318 vsw=0.0469802 rtrip=0.970878 von=0.03 kpf=0.0118153
+ vtpf=1.04449 apf=1.50589 wpf=0.0706089 vspf=0.015022 vs1pf=0.844128
+ kp3=0.00947234 vtp3=1.04393 ap3=1.50479 wp3=0.0702751 vsp3=0.0309623
+ vs1p3=0.801278 kn3=2.0177e-05 vtn3=0.652335 an3=1.48444 wn3=0.0549851
+ vsn3=0.0892702 vs1n3=0.361126 kbl=1.20238e-05 vtbl=0.478417 abl=2.4686
+ kn2=0.00470737 vtn2=0.923126 an2=0.917386 wn2=0.0545794 vsn2=0.253278
+ vs1n2=0.360706 kp2=4.33416e-06 vtp2=1.02057 ap2=1.84095 wp2=0.0789129
+ vsp2=0.0353812 vs1p2=0.393261 cbd=1.56424e-13 cbs=6.9574e-14 cg=4.23095e-12
+ cg_low=2.59892e-12 vcg=0.566219 wcg=0.0619509 cgd=9.28851e-13 rg=47.9979
+ kd=1.00834 vtd=0.705769 alpha=1.73575 wd=0.0509488 vdsat0=0.0105043
+ vdsat1=2.13271 lambda=0.000613185 dibl=0.0212224 rwire=0.283806
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mim VDD VSS
Nclamp VDD VSS VG rclamp_mim_ffm40
.ends rclamp_mim
