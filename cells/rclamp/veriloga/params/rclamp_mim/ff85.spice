* rclamp_mim behavioural view at ff85 (fet ff rc hh temp 85 rcx hrhc): parameters of the model
* rclamp.va (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of
* the extracted netlist at this corner (cells/rclamp/bench/calibrate/). Do not edit:
* rerun the calibration. `usrail check` fails the behavioural rows when the transistor
* view this was fitted on has changed (the record below).
* fit quality (rms relative error): leakage 0.0037, discharge I-V 0.055, pf 0.13, p3 0.13, n2 0.033, p2 0.16, dn 0.048, detector C-V 0.0022, gate C-V 0.004, rail C-V 0.26, current on the stiff rail steps 0.077, trip_shift 0.0528, rc_ratio 1.02, kp2_scale 0.823, gate at half of a 1.8 V step 0.332 ns, gate at half of a 2.7 V step 0.226 ns
* tcleak from: ff27
* usrail calibration: cell rclamp_mim corner ff85 fitted_on a67b6940f031253f-1399 model ce1e6e7f8738d299-306b
.model rclamp_mim_ff85 rclamp_beh
+ ileak=9.79671e-09 vref=1.2 vdibl=1.91542 tref=85 tcleak=0.0599424
+ rdet=98221.4 cdet=2.58894e-12 cdet_low=2.71241e-12 vcdet=0.530192 wcdet=0.157617
+ crail0=1.31382e-12 crailj=6.0162e-13 pj=0.3 mj=0.7 vtrip=0.434484
+ vtrip0=-0.0107938 vsw=0.0440312 rtrip=0.361834 von=0.03 kpf=0.00778923
+ vtpf=0.744456 apf=1.71464 wpf=0.0938452 vspf=0.01 vs1pf=0.72369
+ kp3=0.00624924 vtp3=0.743984 ap3=1.71958 wp3=0.0940758 vsp3=0.01
+ vs1p3=0.702465 kn3=1.24534e-05 vtn3=0.567769 an3=1.51353 wn3=0.0737338
+ vsn3=0.0782933 vs1n3=0.432179 kbl=7.18331e-06 vtbl=0.435618 abl=1.99077
+ kn2=0.00386793 vtn2=0.870413 an2=0.95977 wn2=0.0776572 vsn2=0.231187
+ vs1n2=0.409531 kp2=2.29428e-06 vtp2=0.76379 ap2=2.07249 wp2=0.0918638
+ vsp2=0.0233654 vs1p2=0.431157 cbd=1.49385e-13 cbs=9.38544e-14 cg=4.27812e-12
+ cg_low=2.62698e-12 vcg=0.466387 wcg=0.11235 cgd=9.07602e-13 rg=52.3744
+ kd=0.498756 vtd=0.695215 alpha=1.25727 wd=0.0594492 vdsat0=0.0929178
+ vdsat1=0.0392953 lambda=0.0944121 dibl=0.0167791 rwire=0.283806
* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside
.subckt rclamp_mim VDD VSS
Nclamp VDD VSS VG rclamp_mim_ff85
.ends rclamp_mim
