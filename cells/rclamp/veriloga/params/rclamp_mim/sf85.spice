* rclamp_mim behavioural view at sf85 (fet sf rc hh temp 85 rcx hrhc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.32, discharge I-V 0.048, pf 0.12, p3 0.12, n2 0.034, p2 0.072, dn 0.036, detector C-V 0.0012, gate C-V 0.0036, rail C-V 0.31, current on the stiff rail steps 0.046, trip_shift 0.0779, rc_ratio 1.03, kp2_scale 0.812, gate at half of a 1.8 V step 0.398 ns, gate at half of a 2.7 V step 0.248 ns
* tcleak from: sfm40
* usrail calibration: cell rclamp_mim corner sf85 fitted_on 2bdc676bf63d2560-1399 model e409e615e78c2e39-2e53
.model rclamp_mim_sf85 rclamp_beh
+ ileak=1.411e-08 vref=1.2 vdibl=1000 tref=85 tcleak=0.0682378
+ rdet=98221.4 cdet=2.59234e-12 cdet_low=2.70903e-12 vcdet=0.393267 wcdet=0.128728
+ crail0=1.01277e-14 crailj=2.7621e-12 pj=1.2 mj=0.45 vtrip=0.441601
+ vtrip0=-0.0728455 vsw=0.0411367 rtrip=0.533781 von=0.03 kpf=0.00749673
+ vtpf=0.837198 apf=1.67253 wpf=0.0901599 vspf=0.01 vs1pf=0.713171
+ kp3=0.00600932 vtp3=0.836613 ap3=1.67832 wp3=0.0904242 vsp3=0.01
+ vs1p3=0.694332 kn3=1.12223e-05 vtn3=0.544096 an3=1.53309 wn3=0.0754697
+ vsn3=0.0636447 vs1n3=0.446136 kbl=6.70967e-06 vtbl=0.429965 abl=1.91109
+ kn2=0.0034763 vtn2=0.830418 an2=1.01212 wn2=0.0811329 vsn2=0.17432
+ vs1n2=0.433229 kp2=2.26558e-06 vtp2=0.878209 ap2=1.89485 wp2=0.0965635
+ vsp2=0.0467757 vs1p2=0.3987 cbd=1.51734e-13 cbs=8.17053e-14 cg=4.26936e-12
+ cg_low=2.57353e-12 vcg=0.446149 wcg=0.113316 cgd=8.90825e-13 rg=48.8285
+ kd=0.516094 vtd=0.601076 alpha=1.50959 vdsat0=0.01 vdsat1=1.09683
+ lambda=0.0481547 dibl=0.0149773 rwire=0.283806
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mim VDD VSS
Nclamp VDD VSS VG rclamp_mim_sf85
.ends rclamp_mim
