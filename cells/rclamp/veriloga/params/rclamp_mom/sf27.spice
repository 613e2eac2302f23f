* rclamp_mom behavioural view at sf27 (fet sf rc hh temp 27 rcx hrhc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.28, discharge I-V 0.056, pf 0.11, p3 0.11, n2 0.036, p2 0.06, dn 0.052, detector C-V 0.0018, gate C-V 0.0057, rail C-V 0.038, current on the stiff rail steps 0.052, trip_shift 0.115, rc_ratio 1.01, kp2_scale 0.894, gate at half of a 1.8 V step 0.417 ns, gate at half of a 2.7 V step 0.239 ns
* tcleak from: sf85
* usrail calibration: cell rclamp_mom corner sf27 fitted_on caa0d06dd64d8ce8-1493 model ce1e6e7f8738d299-306b
.model rclamp_mom_sf27 rclamp_beh
+ ileak=4.7685e-10 vref=1.2 vdibl=1000 tref=27 tcleak=0.0584045
+ rdet=114571 cdet=2.78405e-12 cdet_low=2.89835e-12 vcdet=0.291066 wcdet=0.103211
+ crail0=1.3016e-12 crailj=7.84057e-13 pj=0.3 mj=0.7 vtrip=0.41204
+ vtrip0=-0.0584226 vsw=0.0314617 rtrip=0.716063 von=0.03 kpf=0.00855896
+ vtpf=0.956131 apf=1.66 wpf=0.082463 vspf=0.01 vs1pf=0.758606
+ kp3=0.0068518 vtp3=0.955184 ap3=1.66712 wp3=0.0827121 vsp3=0.01
+ vs1p3=0.736943 kn3=1.39579e-05 vtn3=0.580842 an3=1.53431 wn3=0.0668393
+ vsn3=0.0744786 vs1n3=0.426372 kbl=8.44684e-06 vtbl=0.448261 abl=2.10261
+ kn2=0.00398664 vtn2=0.880324 an2=0.955392 wn2=0.0721674 vsn2=0.223886
+ vs1n2=0.392231 kp2=3.28222e-06 vtp2=0.974823 ap2=1.92587 wp2=0.0937425
+ vsp2=0.0324757 vs1p2=0.447029 cbd=1.54776e-13 cbs=7.09523e-14 cg=4.21092e-12
+ cg_low=2.52076e-12 vcg=0.487689 wcg=0.0910558 cgd=9.35547e-13 rg=47.4023
+ kd=0.761569 vtd=0.677322 alpha=1.56214 wd=0.0607191 vdsat0=0.01
+ vdsat1=1.57725 lambda=2.76797e-11 dibl=0.0208604 rwire=0.285455
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mom VDD VSS
Nclamp VDD VSS VG rclamp_mom_sf27
.ends rclamp_mom
