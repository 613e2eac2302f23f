# rclamp -- RC-triggered power-rail clamp (small form)

Ports VDD, VSS. Substrate is VSS. Figures at VDD = 1.2 V; `bin/usrail check rclamp` prints
the measured table, this page gives the design and what the models do not show.

## Circuit (`netlist/rclamp.spice`)
| part | device | size | why |
|---|---|---|---|
| R | res_xhigh_po_0p35 | l = 13.6 um | 100 kOhm incl. heads (2 kOhm/sq); xhigh_po for area |
| C | 2 x cap_mim_m3_1 | 22.2 x 22.2 um each, 2.0 pF | tau = 200 ns as the brief starts |
| inv1 XP1/XN1 | pfet / nfet_01v8 | 2/0.25, 2/0.15 | trip near mid-rail: a 1 us ramp lags VX only 0.24 V |
| inv2 XP2/XN2 | pfet / nfet_01v8 | 0.42/4, 2/0.15 | strong fall (turn-on), weak rise (turn-off delay) |
| XCB | cap_mim_m3_1 | 5 x 5 um, 53 fF, B to VDD | delay cap; tied to VDD it also drags B up with a slow ramp |
| inv3 XP3/XN3 | pfet / nfet_01v8 | 20/0.25 (nf 4), 0.42/8 | fast gate charge; weak hold-down lengthens on-time |
| discharge | nfet_01v8 | W = `discharge_w` (100 um here), L = 0.18, 5 um fingers | L = 0.18: 1/3 of L = 0.15's ff 85 C off-current |
| guard ring | drawn p-tap ring, VSS | around the discharge device | latch-up; checked by `guardring.py` |

Skew: turn-on path strong (XP1, XN2, XP3), turn-off path weak (XP2 into XCB, XN3).
The on-time (gate above 0.6 V after a 10 ns step) is about 0.7 tau from the detector plus
the slow B rise and the slow gate discharge; it grows with the discharge width (more gate
to discharge through XN3).

Design history worth keeping: with B's delay capacitance to VSS, 20 fF of wiring on B made
a 1 us power-up ramp draw 5-9 mA at 85 C (weak XP2 left B behind at low VDD, XP3 lifted the
gate), and the first extraction showed 98 uA at ff 85 C. XCB to VDD removed it: 2.8 uA,
which is the detector's own charging current C dV/dt = 2.4 uA.

## Benches (`bench/`)
| bench | row | stimulus |
|---|---|---|
| bench_leakage | leak_standby | DC 1.2 V, total supply current |
| bench_esd_pulse | rail_peak_v | unpowered (uic), current into VDD 0 -> 1 A in 10 ns, 150 ns decay, 1 us; rail capacitance 10 pF added (Crail); `stop when v(vdd) > 4.5` |
| bench_powerup | powerup_peak_i | VDD 0 -> 1.2 V in 1 us, peak supply current |
| bench_on_time | on_time_ss | VDD 0 -> 1.2 V in 10 ns (stiff), time v(VG) > 0.6 V |

## Layout (`layout/rclamp.tcl`)
Kit generators for each device, own wiring, own guard ring. 4 um metal1 + metal2 rails
with via arrays. The discharge fingers sit in rows of at most ~26 um so every n-diffusion
stays within 15 um of the ring's tap; a larger `discharge_w` adds rows. Measured bounding
box: 48.6 x 53.6 um = 0.0026 mm2 at W = 100 um; 48.6 x 72.5 um = 0.0035 mm2 at W = 1000 um
(DRC 0 and LVS match there too). Internal nets are labelled VX, A, B, VG so the extracted
netlist keeps the names the benches probe.

## Status of the small form
The peak rail voltage misses: at W = 100 um the clamp cannot sink 1 A, the rail passes the
4.5 V guard (4.5-4.8 V, a lower bound). The same schematic at W = 1000 um peaks at 2.78-3.20 V
over the four corners (ss 85 C worst), so the next issue scales `discharge_w`.

## What the models do not show (state in the datasheet)
- nfet/pfet_01v8 have igcmod = igbmod = 0 and agidl = 0: no gate tunnelling and no GIDL.
  Leakage is junction and subthreshold only; the discharge device's GIDL at 1.2 V is missing.
- res_xhigh_po's temperature coefficient (about -2.5e-3/K in its card) is lost in ngspice:
  R is flat with temperature in these figures. In silicon R is ~15 % lower at 85 C (tau and
  on-time shorter) and ~16 % higher at -40 C. The ss 85 C on-time margin (+48 %) covers it.
- Above about 3.8 V the 1.8 V devices' impact ionisation runs away in the models; the ESD
  bench stops at 4.5 V, so any figure there is a lower bound, marked `*`.

## Planted faults (`cell.tcl`, built by the same layout script with a switch)
| fault | what the script draws | caught by |
|---|---|---|
| spacing | a VSS metal1 stub 0.1 um from the ring's metal1 | DRC (met1.2, met1.3a) |
| width | one discharge finger fewer (layout only) | LVS property error, topology matching |
| guardring | no guard ring around the discharge device | ring check (DRC's latch-up rule too) |
| ringgap | the ring opened by a 1 um gap, substrate still tapped | ring check only |
