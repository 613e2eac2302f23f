# rclamp -- cell description read by usrail (Tcl syntax, safe interpreter).
#   param NAME VALUE       substituted as @NAME@ in the netlist template and passed to the
#                          layout script in ::layout_param; `usrail sweep` overrides it,
#                          and values derived with `param NAME` follow the override
#   fault NAME CATCHER ?EXPECT?
#                          a fault switch of the layout script and what must catch it:
#                          drc RULE | lvs DEVICE | guardring | a simulated spec row

ports VDD VSS

# The detector capacitor three ways (issue 10): each variant is a cell of its own, signed
# off on its own, drawn from this folder's one netlist, layout and benches; only the
# detector differs. All three are sized for the same detector RC: 100 kOhm and
# detector_c, the MIM pair's 2 x (22.2 + 0.15)^2 um2 x 2 fF/um2 = 1.998 pF.
variant rclamp_mim detector mim
variant rclamp_mos detector mos
variant rclamp_mom detector mom
param detector mim
param detector_c 2e-12
# MIM: two cap_mim_m3_1 squares of mim_w
param mim_w 22.2
# MOS: an nfet_01v8 gate in inversion at standby; mos_nf fingers of mos_wf x mos_l.
# Sized for the same RC (2 pF measured at 1.2 V: mos_wf 5.83) it never fires on the 10 ns
# step at ss -40 C: an event starts with VX at 0 V, where the gate is depleted and holds
# a quarter of its 1.2 V capacitance, so VX follows the rail and the chain never trips
# (the cliff lies between mos_wf 6.6 and 6.9). Sized instead for 3.0 pF at 1.2 V, tt 27
# C, and 0.82 pF at 0 V, ss -40 C, against the cliff's 0.64 pF (doc/hand_analysis.md,
# "The detector three ways"). Without the MIM pair the logic sets the cell's width,
# 47.1 um: three fingers fill it with the most gate length (44.55 um of 47.09 um).
param mos_wf 8.75
param mos_nf 3
param mos_l 14.85
param mos_w [expr {[param mos_wf] * [param mos_nf]}]
# MOM: interdigitated fingers, mom_fx fingers facing over mom_l on mom_my metals from
# metal1 up, mom_w wide at mom_s, mom_gap from a finger's end to the other bus. Metal1 +
# metal2 at their minimum 0.14/0.14 is the densest drawn here (0.88 fF/um2, against
# 0.79 for metal1-metal4 at their common 0.3/0.3); 168 fingers fill the cell's width and
# L sets the value: 2.000 pF extracted between VX and VSS, substrate counted.
param mom_fx 168
param mom_l 47.5
param mom_my 2
param mom_w 0.14
param mom_s 0.14
param mom_gap 0.14

# Discharge device, chosen by `usrail sweep` (cells/rclamp/README.md, "Sizing"):
# L = 0.25 (issue 9): about half of L = 0.18's off-current per um at sf 85 C, so the
# standby leakage stays under 15 nA; W = 2400 um buys back the on-current L costs,
# so the late peak (1 A at 10 ns, diode-connected device plus wiring) stays under
# 2.5 V after extraction;
# 5 um fingers: a short poly gate (low gate RC) in rows that keep every n-diffusion
# within LU.2's 15 um of the ring's tap.
param discharge_w  2400
param discharge_wf 5
param discharge_l  0.25
param discharge_nf [expr {int(round([param discharge_w] / double([param discharge_wf])))}]
# Fast trigger path XPF (issue 9): one pfet from VDD to VG gated by VX, beside the
# three-stage chain, so the early peak waits for one stage, not three. 100 um is
# the most that fits between XCB and the resistor's VDD drop; L = 0.25 as every
# pfet here (leakage).
param fast_w  100
param fast_wf 5
param fast_l  0.25
param fast_nf [expr {int(round([param fast_w] / double([param fast_wf])))}]
# Gate bleed XNB (issue 9, release): a diode-connected nfet VG -> VSS, one finger, so
# VG left above a drooped powered rail falls whatever the rail does; weak enough that an
# unpowered 2 A pulse's tail is still held for its 1 us (doc/hand_analysis.md, "Release
# on a powered rail": 1/0.5 releases in tens of ns but lets the tail through).
param bleed_w 0.42
param bleed_l 4

# Planted faults, each built by the layout script's switch and caught only by its own
# check, for the reason given (see lib/usrail/flow.tcl, "planted faults").
fault spacing    drc met1.2
# drops a tenth of the discharge fingers: past netgen's 1 % W tolerance at any size
fault width      lvs XMD
fault guardring  guardring
# the ring opened by a 1 um gap: DRC and LVS cannot see it, only the ring check
fault ringgap    guardring
# every mcon of the ring removed: tap, licon and li1 kept, the ring tied to nothing
fault ring_float guardring
# the ring deleted, one tied p-tap ring drawn 2 um outside the cell instead
fault ring_far   guardring
# the ring's implant swapped to n: an n-tap, no substrate contact
fault ring_ntap  guardring
# the brief's faults: the discharge device at a tenth of its width, and the detector
# capacitor left unconnected from VX, in the layout only
fault w10        rail_peak_v
fault capopen    on_time_ss
# the MOM's VSS finger set left floating: DRC and LVS see nothing (its metal is wiring),
# the extracted capacitance between VX and VSS must
if {[param detector] eq "mom"} {
    fault mom_float mom_c_design_err
}

# Wiring figures of the 1 A path, from the nominal RC extraction: the port to every
# discharge drain (VDD) or source (VSS) tied together; VG gates the discharge device.
wire wire_r_vdd VDD VG
wire wire_r_vss VSS VG
