* rclamp_mos behavioural view at sf27 (fet sf rc hh temp 27 rcx hrhc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.28, discharge I-V 0.053, pf 0.11, p3 0.11, n2 0.036, p2 0.064, dn 0.053, detector C-V 0.012, gate C-V 0.0057, rail C-V 0.053, current on the stiff rail steps 0.058, trip_shift 0.13, rc_ratio 1.04, kp2_scale 0.831, gate at half of a 1.8 V step 0.517 ns, gate at half of a 2.7 V step 0.274 ns
* tcleak from: sf85
* usrail calibration: cell rclamp_mos corner sf27 fitted_on f816dfc95ec040ed-13f3 model ce1e6e7f8738d299-306b
.model rclamp_mos_sf27 rclamp_beh
+ ileak=4.7686e-10 vref=1.2 vdibl=1000 tref=27 tcleak=0.0584042
+ rdet=114571 cdet=3.13976e-12 cdet_low=1.08365e-12 vcdet=0.41537 wcdet=0.111183
+ crail0=1.44754e-12 crailj=5.22599e-13 pj=0.3 mj=0.7 vtrip=0.41204
+ vtrip0=-0.0584228 vsw=0.0314615 rtrip=0.810866 von=0.03 kpf=0.00855858
+ vtpf=0.956114 apf=1.6601 wpf=0.0824916 vspf=0.01 vs1pf=0.758602
+ kp3=0.0068513 vtp3=0.955182 ap3=1.6671 wp3=0.0827109 vsp3=0.01
+ vs1p3=0.736723 kn3=1.36826e-05 vtn3=0.581396 an3=1.53141 wn3=0.0674282
+ vsn3=0.0706462 vs1n3=0.416932 kbl=8.16441e-06 vtbl=0.450367 abl=2.06843
+ kn2=0.00396613 vtn2=0.880213 an2=0.955496 wn2=0.0722261 vsn2=0.223603
+ vs1n2=0.394781 kp2=2.93359e-06 vtp2=0.978568 ap2=1.87707 wp2=0.0918468
+ vsp2=0.0343233 vs1p2=0.412203 cbd=1.5479e-13 cbs=7.2134e-14 cg=4.20635e-12
+ cg_low=2.521e-12 vcg=0.487057 wcg=0.0907266 cgd=9.35573e-13 rg=58.4734
+ kd=0.758842 vtd=0.678285 alpha=1.54272 wd=0.0600669 vdsat0=0.0844193
+ vdsat1=1.49348 lambda=0.000327854 dibl=0.0199247 rwire=0.287151
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mos VDD VSS
Nclamp VDD VSS VG rclamp_mos_sf27
.ends rclamp_mos
