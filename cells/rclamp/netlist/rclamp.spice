* rclamp -- RC-triggered power-rail clamp, transistor view (also the LVS schematic).
* Template: usrail replaces each parameter name written between at-signs with its value
* from cells/rclamp/cell.tcl (cell: the variant's own name, rclamp_mim, rclamp_mos or
* rclamp_mom), so the discharge width is set in one place for netlist and layout alike.
* Lines starting "*@" are usrail's directives (lib/usrail/cell.tcl): *@if keeps the
* detector of the variant, *@block also gives it as a subcircuit of its own
* (@cell@_detector VX VSS, for the detector benches), *@wiring marks the drawn MOM,
* which Magic extracts as metal: simulated by its model, left out of the LVS schematic.
*
* Standby: VX sits at VDD, A low, B high, VG low. A fast VDD edge leaves VX behind,
* VG rises and the discharge device shunts the rail until R*C recharges VX.
* Turn-on path (XP1, XN2, XP3) is strong. The turn-off path is slow on purpose so the
* clamp stays on past the RC time (on-time row): weak XP2 charges XCB, weak XN3
* discharges the big gate. XCB goes from B to VDD, not to VSS: during a slow power-up
* it drags B up with the rail, so the weak XP2 cannot leave B behind and let XP3 lift
* VG (without it, 20 fF of wiring on B made a 1 us ramp draw 5-9 mA at 85 C).
* A 1 us ramp pulls VX at most tau*dV/dt = 0.24 V below VDD, short of inv1's trip.
* PFETs are L >= 0.25: L = 0.15 pfet_01v8 leaks about 6 nA/um at ff 85 C.
* XN2 and XP3 are 4x the spine's: at full size the early peak of a 1 A pulse is set by
* how fast the trigger charges the discharge gate, in the first few hundred ps.
* XPF, the fast path (issue 9): in an ESD event VX lags near 0 V, so XPF charges VG as
* soon as the rail passes |Vtp|, one stage instead of the chain's three; in standby
* VX = VDD and it is off; on the 1 us ramp VX lags 0.24-0.28 V, deep enough in
* subthreshold that XN3 holds VG low; as VX recovers it turns off, and the chain
* (XP3, then XN3's slow pull-down) sets the on-time as before.
* XNB, the gate bleed (issue 9, release on a powered rail): a diode-connected nfet from
* VG to VSS. On a powered rail the pulse leaves VG charged above the rail it then pulls
* down (XPF charged it at the pulse's peak, then turned off); XN3's gate is B, which sits
* at that drooped rail (0.4-0.7 V), so with XN3 alone VG stayed near 1 V for microseconds
* and held the rail at 0.4-0.7 V: the latch-on. XNB's drive is VG itself, not the rail:
* it bleeds VG towards a threshold, the rail comes back, and XN3 (now L = 3, 2.7x the
* old 0.42/8) finishes. Both are kept weak on purpose: an unpowered pulse's tail (2 A:
* 10 mA still flowing at 800 ns) needs VG held near 0.7 V for about 1 us; 1/0.5 for XNB
* or 0.42/2 for XN3 let the 2 A tail push the rail past 3.6 V (doc/hand_analysis.md).
* In standby (VG = 0) XNB is off. The on-time at 1.2 V is now about 0.8-1.6 us.
* usrail adds each MOS its diffusion geometry (AD/AS/PD/PS from w and nf) when it renders
* this template, so the schematic carries junction capacitance and leakage.

.subckt @cell@ VDD VSS
* RC detector: R = 100 kOhm in res_xhigh_po_0p35 (2 kOhm/sq, heads included), C = 2 pF
* (detector_c) built one of three ways, each sized for the same RC
XR   VDD VX VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.6
*@block detector VX VSS
*@if detector mim
* two cap_mim_m3_1, 1.0 pF each
XC1  VX  VSS    sky130_fd_pr__cap_mim_m3_1 w=@mim_w@ l=@mim_w@
XC2  VX  VSS    sky130_fd_pr__cap_mim_m3_1 w=@mim_w@ l=@mim_w@
*@end
*@if detector mos
* an nfet_01v8 gate: in inversion at standby (VX = VDD), sized for 2 pF measured at 1.2 V
XCM  VSS VX VSS VSS sky130_fd_pr__nfet_01v8 w=@mos_w@ l=@mos_l@ nf=@mos_nf@
*@end
*@if detector mom
*@wiring
* the drawn MOM finger cap (layout: @cell@_mom) at its design value; its drawn
* capacitance is checked against this value by the mom_c_design_err row
XCF  VX  VSS    @cell@_momcap
*@end
*@end
*@end
* inv1: VX -> A
XP1  A   VX VDD VDD sky130_fd_pr__pfet_01v8 w=2    l=0.25
XN1  A   VX VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15
* inv2: A -> B, slow rising edge (turn-off delay) into XCB
XP2  B   A  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
XN2  B   A  VSS VSS sky130_fd_pr__nfet_01v8 w=8    l=0.15 nf=4
* 53 fF, top plate on B so the bottom plate's substrate capacitance sits on the rail
XCB  B   VDD    sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* inv3: B -> VG, strong pull-up for fast turn-on, weak pull-down holds VG low in standby
XP3  VG  B  VDD VDD sky130_fd_pr__pfet_01v8 w=80   l=0.25 nf=16
XN3  VG  B  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3
* gate bleed: gate and drain on VG
XNB  VG  VG VSS VSS sky130_fd_pr__nfet_01v8 w=@bleed_w@ l=@bleed_l@
* fast path: one stage from the detector to the gate, in parallel with the chain
XPF  VG  VX VDD VDD sky130_fd_pr__pfet_01v8 w=@fast_w@ l=@fast_l@ nf=@fast_nf@
* discharge device, total width @discharge_w@ um in @discharge_nf@ fingers
XMD  VDD VG VSS VSS sky130_fd_pr__nfet_01v8 w=@discharge_w@ l=@discharge_l@ nf=@discharge_nf@
.ends @cell@
*@if detector mom
*@wiring

* the MOM finger cap to the simulator: its design value between the two finger sets
.subckt @cell@_momcap VX VSS
CF   VX  VSS    @detector_c@
.ends @cell@_momcap
*@end
*@end
