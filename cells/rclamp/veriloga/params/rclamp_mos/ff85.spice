* rclamp_mos behavioural view at ff85 (fet ff rc hh temp 85 rcx hrhc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.0037, discharge I-V 0.051, pf 0.13, p3 0.13, n2 0.033, p2 0.16, dn 0.048, detector C-V 0.0062, gate C-V 0.004, rail C-V 0.24, current on the stiff rail steps 0.046, trip_shift 0.0533, rc_ratio 1.03, kp2_scale 0.82, gate at half of a 1.8 V step 0.388 ns, gate at half of a 2.7 V step 0.244 ns
* tcleak from: ff27
* usrail calibration: cell rclamp_mos corner ff85 fitted_on 88831cc1672f4151-13f3 model ce1e6e7f8738d299-306b
.model rclamp_mos_ff85 rclamp_beh
+ ileak=9.79728e-09 vref=1.2 vdibl=1.91537 tref=85 tcleak=0.0598989
+ rdet=98221.4 cdet=3.13545e-12 cdet_low=1.07084e-12 vcdet=0.363695 wcdet=0.138513
+ crail0=1.46434e-12 crailj=3.80052e-13 pj=0.3 mj=0.7 vtrip=0.434483
+ vtrip0=-0.0107934 vsw=0.0440306 rtrip=0.366075 von=0.03 kpf=0.00778942
+ vtpf=0.744461 apf=1.7146 wpf=0.0938431 vspf=0.01 vs1pf=0.72402
+ kp3=0.00624883 vtp3=0.743987 ap3=1.71952 wp3=0.0940729 vsp3=0.01
+ vs1p3=0.702709 kn3=1.24344e-05 vtn3=0.567849 an3=1.51314 wn3=0.0737883
+ vsn3=0.0780446 vs1n3=0.431415 kbl=7.16358e-06 vtbl=0.435814 abl=1.9879
+ kn2=0.00385897 vtn2=0.870355 an2=0.959851 wn2=0.0776894 vsn2=0.23103
+ vs1n2=0.410594 kp2=2.28159e-06 vtp2=0.764091 ap2=2.06937 wp2=0.0917681
+ vsp2=0.0236575 vs1p2=0.429623 cbd=1.50283e-13 cbs=9.30106e-14 cg=4.27326e-12
+ cg_low=2.62743e-12 vcg=0.465662 wcg=0.111896 cgd=9.07594e-13 rg=54.6426
+ kd=0.522327 vtd=0.690672 alpha=1.33644 wd=0.063156 vdsat0=0.113937
+ vdsat1=0.835625 lambda=0.0940031 dibl=0.0175801 rwire=0.287151
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mos VDD VSS
Nclamp VDD VSS VG rclamp_mos_ff85
.ends rclamp_mos
