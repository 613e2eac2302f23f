* rclamp_mim behavioural view at sf85 (fet sf rc hh temp 85 rcx hrhc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.32, discharge I-V 0.048, pf 0.12, p3 0.12, n2 0.03, p2 0.073, dn 0.037, detector C-V 0.0012, gate C-V 0.0036, rail C-V 0.19, current on the stiff rail steps 0.044, trip_shift 0.0734, rc_ratio 1.03, kp2_scale 0.812, gate at half of a 1.8 V step 0.398 ns, gate at half of a 2.7 V step 0.248 ns
* tcleak from: sf27
* usrail calibration: cell rclamp_mim corner sf85 fitted_on 2bdc676bf63d2560-1399 model ce1e6e7f8738d299-306b
.model rclamp_mim_sf85 rclamp_beh
+ ileak=1.411e-08 vref=1.2 vdibl=1000 tref=85 tcleak=0.0584303
+ rdet=98221.4 cdet=2.59234e-12 cdet_low=2.70903e-12 vcdet=0.393267 wcdet=0.128728
+ crail0=1.35143e-12 crailj=6.11874e-13 pj=0.3 mj=0.7 vtrip=0.43604
+ vtrip0=-0.0615896 vsw=0.0411367 rtrip=0.497966 von=0.03 kpf=0.00718784
+ vtpf=0.824621 apf=1.73607 wpf=0.0924789 vspf=0.01 vs1pf=0.708341
+ kp3=0.0057607 vtp3=0.824043 ap3=1.74153 wp3=0.0927216 vsp3=0.01
+ vs1p3=0.688987 kn3=1.12364e-05 vtn3=0.544852 an3=1.5267 wn3=0.0751691
+ vsn3=0.0715487 vs1n3=0.440197 kbl=6.71076e-06 vtbl=0.429365 abl=1.91609
+ kn2=0.00358131 vtn2=0.850268 an2=0.975427 wn2=0.0820436 vsn2=0.209728
+ vs1n2=0.414534 kp2=2.27376e-06 vtp2=0.878755 ap2=1.89604 wp2=0.0968842
+ vsp2=0.0459002 vs1p2=0.400895 cbd=1.51734e-13 cbs=8.17053e-14 cg=4.26936e-12
+ cg_low=2.57353e-12 vcg=0.446149 wcg=0.113316 cgd=8.90825e-13 rg=47.9756
+ kd=0.659707 vtd=0.667348 alpha=1.46401 wd=0.0686791 vdsat0=0.0811144
+ vdsat1=1.2948 lambda=3.19034e-10 dibl=0.0204216 rwire=0.283806
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mim VDD VSS
Nclamp VDD VSS VG rclamp_mim_sf85
.ends rclamp_mim
