# rclamp -- RC-triggered power-rail clamp (full size)

Ports VDD, VSS (area ports: the whole rail rectangles, metal1 to metal5). Substrate is VSS.
Figures at VDD = 1.2 V; `bin/usrail check rclamp` prints the measured table, this page
gives the design, how it was sized, and what the models do not show. The first-principles
estimate of every binding row is in `doc/hand_analysis.md` (milestone 1).

## Circuit (`netlist/rclamp.spice`)
| part | device | size | why |
|---|---|---|---|
| R | res_xhigh_po_0p35 | l = 13.6 um | 100 kOhm incl. heads (2 kOhm/sq); xhigh_po for area |
| C | 2 x cap_mim_m3_1 | 22.2 x 22.2 um each, 2.0 pF | tau = 200 ns as the brief starts |
| inv1 XP1/XN1 | pfet / nfet_01v8 | 2/0.25, 2/0.15 | trip near mid-rail: a 1 us ramp lags VX only 0.24 V |
| inv2 XP2/XN2 | pfet / nfet_01v8 | 0.42/4, 8/0.15 (nf 4) | strong fall (turn-on), weak rise (turn-off delay) |
| XCB | cap_mim_m3_1 | 5 x 5 um, 53 fF, B to VDD | delay cap; tied to VDD it also drags B up with a slow ramp |
| inv3 XP3/XN3 | pfet / nfet_01v8 | 80/0.25 (nf 16), 0.42/3 | holds the gate on for the on-time; weak hold-down (0.42/8 before issue 9's release fix) |
| gate bleed XNB | nfet_01v8 | 0.42/4, gate and drain on VG, source VSS | lets go of a powered rail: VG left above the drooped rail falls by its own drive, not the rail's (issue 9, `doc/hand_analysis.md`, "Release on a powered rail") |
| fast path XPF | pfet_01v8 | 100/0.25 (nf 20), VDD to VG, gate VX | one stage: drives the discharge gate as soon as the rail passes \|Vtp\| (issue 9) |
| discharge | nfet_01v8 | W = 2400 um, L = 0.25, 480 fingers of 5 um | sized by sweep (below) |
| guard ring | drawn p-tap ring, VSS | around the discharge device | latch-up; checked by `guardring.py` |

Skew: turn-on path strong (XP1, XN2, XP3), turn-off path weak (XP2 into XCB, XN3). The
schematic's MOS devices get their diffusion geometry (AD/AS/PD/PS from W and nf, 0.29 um
per contacted S/D) from usrail, so the schematic view carries junction capacitance and
leakage too.

Inv2's pull-down and inv3's pull-up are 4x the spine's: with the full-size device the
early peak is set by how fast the trigger charges the discharge gate (the peak comes at
0.26-0.38 ns, at 20-40 mA of the pulse). The 4x driver took the schematic worst case at
W = 2000 from 3.05 V to 2.81 V; W = 3000 with the spine's driver reached only 2.92 V.

The fast path XPF (issue 9) goes round the chain: its gate is VX itself, which an event
leaves near 0 V, so it conducts from |Vtp| on with the whole rail as drive, while the
chain's XP3 waits for B, which XCB drags up with the rail. At the peak (schematic, ssm40)
XPF carries 13.6 mA of the pulse's 27 mA straight into the gate; milestone 1's XP3 gave
6.4 mA. In standby VX = VDD and XPF is off; on the 1 us power-up ramp VX lags at most
0.28 V, where XPF's 100 um pass 21 nA (ff 85 C) against XN3's 2 uA hold-down. It turns off
about 110 ns into an event, before XP3 does, so the on-time is the chain's as before.
Analysis and figures: `doc/hand_analysis.md`.

## Sizing (`usrail sweep`, schematic, worst of 15 corners)
Each point is its own run folder (`build/rclamp/sweep/PARAM=VALUE/`), its netlist and
layout built from the same templates with one parameter overridden (nf follows W).

| W (um) | peak rail V (1 A, no Crail) | leakage ff 85 C / worst, sf 85 C (nA) | on-time at ss (ns) | power-up (uA) | area (mm2) |
|---|---|---|---|---|---|
| 500 | 3.92* @ff27 (stopped at the 3.9 V guard) | 4.9 / 6.6 | 851 | 3.3 | 0.00297 |
| 1000 | 3.19 @ss85 | 9.6 / 13.1 | 1126 | 4.1 | 0.00356 |
| 1500 | 2.88 @ssm40 | 14.3 / 19.5 | 1388 | 5.2 | 0.00416 |
| **2000** | 2.80 @ssm40 | 19.0 / 26.0 | 1650 | 6.5 | 0.00475 |
| 3000 | 2.68 @ssm40 | 28.3 / 38.8 | 2180 | 10.1 | 0.00593 |

Extracted at W = 2000: 2.71 V @ssm40, 28.2 nA @sf85 (19.9 nA @ff85), 1824 ns @ss85, 14.3 uA @sf85.

| L (um), W = 2000 | peak rail V | leakage (nA) | on-time at ss (ns) |
|---|---|---|---|
| 0.15 | 2.645 @ssm40 | 75.9 @ff85 | 1510 |
| **0.18** | 2.804 @ssm40 | 26.0 @sf85 | 1648 |
| 0.25 | 3.161 @ssm40 | 11.0 @sf85 | 1949 |

| finger width (um), W = 2000 | peak rail V | leakage (nA) | on-time at ss (ns) |
|---|---|---|---|
| 2.5 | 2.814 @ssm40 | 9.7 @sf85 | 1640 |
| **5** | 2.804 @ssm40 | 26.0 @sf85 | 1648 |
| 10 | 2.804 @ssm40 | 21.8 @sf85 | 1647 |

Milestone 1 chose W = 2000 um, L = 0.18, 5 um fingers (tables above, no fast path).
Issue 9 (early peak at or under 2.5 V extracted, leakage at ff85/sf85 under 15 nA) added
XPF and moved the device to L = 0.25, W = 2400 um:

| XPF width (um), W = 2000, L = 0.18 | peak rail V | leakage (nA) | on-time at ss (ns) | power-up (uA) |
|---|---|---|---|---|
| none | 2.804 @ssm40 | 26.0 @sf85 | 1650 | 6.5 |
| 20 | 2.518 @ssm40 | 25.9 @sf85 | 1660 | 6.7 |
| 40 | 2.324 @ssm40 | 26.0 @sf85 | 1659 | 6.9 |
| 80 | 2.135 @ssm40 | 26.0 @sf85 | 1664 | 7.2 |
| 160 | 2.090 @ss85 (late peak) | 26.0 @sf85 | 1675 | 8.1 |

| L (um), W = 2000, XPF 80 | peak rail V | leakage (nA) | on-time at ss (ns) |
|---|---|---|---|
| 0.18 | 2.135 @ssm40 (late: 2.09 @ss85) | 26.0 @sf85 | 1664 |
| 0.20 | 2.193 @ssm40 (late: 2.16 @ss85) | 26.1 @sf85 | 1755 |
| 0.22 | 2.270 @ssm40 | 18.8 @sf85 | 1840 |
| 0.25 | 2.409 @ss85 (late peak) | 11.0 @sf85 | 1968 |

| L = 0.25 | peak rail V | leakage (nA) | on-time at ss (ns) |
|---|---|---|---|
| W = 2400, XPF 80 | 2.367 @ssm40 (late: 2.16 @ss85) | 13.2 @sf85 | 2236 |
| W = 2800, XPF 80 | 2.372 @ssm40 | 15.3 @sf85 | 2486 |
| W = 2400, XPF 120 | 2.228 @ssm40 | 13.2 @sf85 | 2240 |
| W = 2400, XPF 160 | 2.153 @ss85 (late peak) | 13.2 @sf85 | 2245 |
| **W = 2400, XPF 100** | 2.287 @ssm40 (late: 2.19 @ss85) | 13.2 @sf85 | 2236 |
| W = 2400, no XPF | 3.09 @ssm40 (single run) | - | - |

Extracted at W = 2400, L = 0.25, XPF 100: 2.42 V @sfm40 (early peak; late 2.37 V @ss85),
14.1 nA @sf85 (9.8 nA @ff85), 2455 ns @ss85, 11.6 uA @sf85; without XPF 3.02 V @sfm40.
The extraction adds about 0.2 V to the late peak (the 1 A through the wiring) and
0.1 V to the early one (resistance in the gate and rail paths).

Chosen: W = 2400 um, L = 0.25, 5 um fingers, XPF 100/0.25.
- XPF: the early peak falls fast with its width until the late peak takes over (about
  160 um); 100 um (20 fingers) is what fits between XCB and the resistor's VDD drop.
- L = 0.25: 2.4x less off current per um than 0.18 at sf 85 C; L = 0.20 changes nothing
  in these models (26.1 nA) and 0.22 still leaves 18.8 nA. W = 2400 gives back the on-current (late peak)
  at 13-14 nA; W = 2800 would pass 15 nA.
- W: below about 1500 um the device's own on-resistance at 1 A sets the peak (the peak moves
  to 10 ns, the end of the rise); above 2000 um the early peak, set by the chain, barely
  moves while leakage, area and gate charge (on-time) keep growing.
- L = 0.18: a third of L = 0.15's leakage for 0.16 V more peak; L = 0.25 costs 0.36 V.
- Finger width: no effect on the peak. The leakage step between 2.5 and 5 um is the models'
  width binning, not a physical trend; 5 um keeps the rows short (LU.2) and the poly gate
  RC small. 26 nA is 5 % of the limit either way.

## Layout (`layout/rclamp.tcl`, primitives and rule table in `lib/layout/`)
Floorplan, top to bottom: MIM caps over the VSS2 rail; the nfet row, a signal channel and
the pfet row with XCB and, right of it, the fast path XPF (its VG band tied to XP3's on
metal2 under XCB, its gate on metal1 up to a metal3 stub of the VX track); the logic VDD
rail; the discharge block. The block is 11 rows of 43-44 fingers inside one contacted p-tap guard ring, flanked by a 10.4 um VDD rail on the left
and a 10.4 um VSS rail on the right (metal1 to metal5 each) and a metal1-metal4 VSS rail
below. Every source/drain strip is strapped over its whole length (via1 to its own metal2
strip), metal2 bands between the rows alternate drain and source, and each band's strips
rise through via2 into a metal3 stripe, doubled on metal4 by via3 arrays, that runs
straight into its side rail: VDD stripes to the left, VSS stripes to the right. No spine.
Bounding box 48.6 x 116.0 um = 0.00564 mm2.

Wiring resistance of the 1 A path, from the RC extraction (`usrail wire`: the port to all
drains, or all sources, tied together; stretch target 0.15 Ohm):

| figure | nominal (ngspice()) | high-R extraction (hrhc, hrlc) |
|---|---|---|
| wire_r_vdd | 0.0925 Ohm | - |
| wire_r_vss | 0.1024 Ohm | - |

(Issue 9's figures, 480 fingers; milestone 1's 400 fingers: 0.112 / 0.111 Ohm nominal,
0.165 / 0.162 Ohm high-R. The high-R figures were not re-measured; the late peak's
extracted 2.37 V at ss85 implies about 0.28 Ohm for both sides together.)

About 0.07 Ohm of each is the devices' own diffusion contacts (Magic's tech charges each
licon cut, 14 per strip over 200 strips per side); the grid itself is about 0.04 Ohm.

### Current density at 1 A
Guideline for a pulse of 100-200 ns: 10 MA/cm2 (0.1 A/um2) through every metal and cut
cross-section. That is a conservative fraction of the short-pulse failure thresholds
reported for AlCu interconnect (Banerjee et al., "High-current failure model for VLSI
interconnects under short-pulse stress conditions", IEEE EDL 18(9), 1997) and for
contacts and vias ("Characterization of contact and via failure under short duration high
pulsed current stress", Banerjee et al., IRPS 1997). Cut sizes: licon and mcon 0.17,
via1 0.15, via2 and via3 0.20, via4 0.80 um; thicknesses: li1 0.10, metal1/2 0.36,
metal3/4 0.845, metal5 1.26 um.

| level | worst place on the discharge path | current there | section | density (MA/cm2) |
|---|---|---|---|---|
| licon | 2800 cuts per side (14 per strip) | 0.36 mA/cut | 0.029 um2 | 1.2 |
| li1 | strips: licon and mcon columns coincide, no current along li1 | - | - | ~0 |
| mcon | 2800 cuts per side | 0.36 mA/cut | 0.029 um2 | 1.2 |
| metal1 | strip 0.32 wide, at most the strip's 5 mA along it | 5 mA | 0.115 um2 | 4.3 |
| via1 | 15 per strip, 3000 per side | 0.33 mA/cut | 0.023 um2 | 1.5 |
| metal2 | band 0.93 wide, about 3 % of the 1 A | 30 mA | 0.335 um2 | 9.0 |
| via2 | 8 per strip, 1600 per side | 0.63 mA/cut | 0.040 um2 | 1.6 |
| metal3 | narrowest stripe (VSS top, 3.31 wide), half of its 125 mA | 63 mA | 2.80 um2 | 2.2 |
| via3 | about 870 per stripe | 0.14 mA/cut | 0.040 um2 | 0.4 |
| metal4 | as metal3 | 63 mA | 2.80 um2 | 2.2 |
| via4 | 60 per side rail, 37 % of the 1 A at the port end | 6.2 mA/cut | 0.64 um2 | 1.0 |
| metal5 | side rail, 37 % of the 1 A | 0.37 A | 13.1 um2 | 2.8 |
| side rail, metal1-metal5 | the whole 1 A at the port end | 1 A | 38.2 um2 | 2.6 |

The metal2 bands are the closest to the guideline (9.0 of 10); everything from via2 up
carries under a third of it.

## Benches (`bench/`, templates fed by the spec's `conditions`)
| bench | rows | stimulus |
|---|---|---|
| bench_leakage | leak_standby | DC @vdd@ (1.2 V), total supply current (op) |
| bench_esd_pulse | rail_peak_v, rail_peak_v_10pf | unpowered (uic), current into VDD 0 -> @esd_peak@ (1 A) in @esd_rise@ (10 ns), @esd_decay@ (150 ns) decay; rail capacitance @crail@: none for the binding row, 10 pF for the stretch row; 10 ps steps to 15 ns; stops at @stop_v@ (3.9 V) |
| bench_powerup | powerup_peak_i | VDD 0 -> @vdd@ in @ramp@ (1 us), peak supply current |
| bench_on_time | on_time_ss | VDD 0 -> @vdd@ in @step@ (10 ns), time v(VG) > @vg_on@ (0.6 V) |

| bench_release | release_i, brownout_t | powered: @vdd@ behind @rsup@ (10 Ohm), the 1 A pulse on top; clamp current @release_t@ (2 us) after the peak; time below @brown_v@ (1.0 V); guard @stop_v@ |
| bench_glitch | glitch_i, glitch_on_t | stiff @vdd@ with a @glitch_v@ (0.3 V) triangle @glitch_w@ (5 ns) wide; peak current, time v(VG) > 0.6 V |
| bench_ramp_search | ramp_fast_t | ramps of @ramp_list@ slowest first, one deck, `alter`, stop at the first peak >= @powerup_imax@ (1 mA) |
| bench_pulse_search | pulse_max_i | unpowered, amplitudes of @amp_list@ smallest first, one deck, stop when v(vdd) > @vrail_max@ (3.6 V) within @pulse_win@ (1 us) |
| bench_bcap | b_cap_vss | B held at 1.2 V with ac 1 at @cap_f@ (10 MHz); C = Im(-(i(Vb) + i(Vdd))) / (2 pi f) |
| bench_bcap_margin | b_cap_margin | bench_powerup's 1 us ramp with a capacitor xdut.b to ground, values of @cap_list@ smallest first, stop at the first peak >= 1 mA |

### Margins (issue 9, part 2: stretch rows, all 15 corners, both views)
Each figure gates nothing; where the brief sets no figure the row carries a design target
and its reason (`spec/usrail.spec`). A search runs inside one ngspice deck (a `while`
loop, the stimulus changed by `alter`), slowest ramp or smallest value first, and stops
at the first failure; its figure is the last value that passed. A bench may qualify one
figure with a line `usrail note MEASURE: TEXT` (lib/usrail/ngspice.tcl); "lower bound" in
it marks the figure `*`.
A search starts at its row's target (spec conditions `ramp_from` 200n, `amp_from` 2,
`cap_from` 50f) rather than at the list's start: from there it goes on down the list
(faster ramps, larger values) to the first failure, or, if the start itself fails, back
up it (slower ramps, smaller values) to the first pass. The figure is the one the full
list gives, because the peak current and the rail's peak rise with the ramp's speed, the
amplitude and B's load; only the runs on the passing side before the decision are saved.
Step limits, each measured against the finer one it replaced on the extracted view at
ssm40 and sf85 (and on the schematic at all 15 corners, figures unchanged): ramps at a
hundredth of the ramp (peaks within 0.05 %), the capacitance search at 10 ns (within
0.2 %), the glitch at 10 ns (figures equal). Kept, with the reason in the bench: the
amplitude search's 1 ns (2 ns moved ss85's figure from 2.5 to 3 A), its 1 us window
(the clamp lets go inside it), the capacitance search's 1.5x the ramp (a false trigger
still grows after 1.2x), and the release bench's 5 ns (10 ns sent the extracted ssm40 run
into its runaway guard at 205 ns).

Figures below: the full sign-off of issue 9's design (fast path XPF, gate bleed XNB,
W = 2400, L = 0.25).

- **release_i** (target <= 500 nA, the standby limit): the current the clamp cell draws
  2 us after the peak of the 1 A pulse on the powered rail (supply 1.2 V behind 10 Ohm),
  read by a 0 V source in series with the cell's VDD port. Before the gate bleed XNB the
  clamp latched on: not the chain (A never fired), but VG left at 1.3-1.6 V by the fast
  path with only XN3 to discharge it, and XN3's gate B sits at the drooped rail: 47-81 mA
  schematic, 47-74 mA extracted, every corner. With XNB (0.42/4, diode-connected from VG
  to VSS) and XN3 0.42/3: -108 to +4.6 nA schematic, -108 to +154 nA extracted (worst ss85): back in standby at every corner, both views.
  The bench integrates with gear: with the trapezoidal rule the settled cell's capacitive
  current rang +-90 uA from step to step at 5 ns, which a point sample cannot average.
- **brownout_t** (target <= 200 ns, the pulse's own length): integral of v(VDD) < 1.0 V over
  the run (to 4.01 us). A rail still low at the run's end gives a lower bound `*`; a run
  stopped by the 3.9 V guard gives the time until the stop, also `*` (then release_i is
  the current at the stop, marked, failing its target). Before XNB 2.8-3.94 us, both
  views. With XNB: 0 ns at every corner of the schematic and at 14 of 15 extracted; extracted ss85 618.8 ns, the one miss of the 200 ns target (its slow devices and low R and C hold VG longest).
- **glitch_i** (target <= 1 mA) and **glitch_on_t** (target <= 5 ns): a 0.3 V triangle, 5 ns
  at its base, on a stiff 1.2 V rail. The current is all capacitive (C dV/dt of the
  cell): 0.13-0.17 mA schematic, 0.29-0.32 mA extracted (worst @ffm40); the gate never
  reaches 0.6 V: 0 ns at every corner.
- **ramp_fast_t** (target <= 200 ns): the fastest ramp of 1u 500n 200n 100n 50n 20n 10n
  keeping the peak under 1 mA; if even 1 us fails, 1 us marked as a lower bound (the
  fastest safe ramp is slower still), never a fast, passing figure. Extracted: 500 ns at
  the 27 and 85 C corners of tt, ff, sf and fs85, 50-200 ns cold: the brief's 1 us ramp
  has a factor of 2 in ramp rate at the worst corner, not more.
- **pulse_max_i** (target >= 2 A, the issue's aim): the largest amplitude of 1 1.5 2 2.5 3 A
  keeping the unpowered rail under 3.6 V for 1 us; the guard at 3.6 V is the failure
  itself (below the devices' runaway), and so is a transient that stalls at its step
  bound. 0 if even 1 A fails; the largest listed, marked a lower bound, if all pass.
  Schematic 2 A at 14 corners, 1.5 A at ss85; extracted 2 A at 7 corners, 1.5 A at tt85,
  ff85, ss27, ss85, sf85, fsm40, fs27, fs85: the clamp lets go under the pulse's tail and
  the rail climbs (doc/hand_analysis.md, "Release under the pulse").
- **b_cap_vss** (no limit): B's capacitance to VSS at the standby point, devices and
  wiring (XN2's drain, XN3's gate, the extracted wiring): 22.3-23.9 fF schematic (XN3 is
  0.42/3 now), 44.1-62.0 fF extracted (hrhc corners the highest). ngspice lets a top-level element
  reach `xdut.b`: the listing shows the source's and the devices' node as the same
  `xdut.b`, and the margin search's current rises with the capacitor added there.
- **b_cap_margin** (target >= 50 fF): the largest capacitor of 10f 20f 50f 100f 200f 500f 1p
  2p added from xdut.b to ground that keeps the 1 us power-up under 1 mA; 0 if even 10 fF
  fails. 100 fF at 85 C (200 fF at sf85), 200-500 fF elsewhere, both views: B may gain
  100 fF more than it has before the 1 us row fires.

### Twins of the figures (`bench/twin/`, `tests/xcheck.test`)
Every simulated or computed figure of the table is measured a second time, formulated
differently, at one corner (the row's worst on the extracted view when written; CI's
short set falls back to its worst corner), and must agree with the sign-off's figure.
The test runs after the sign-off, reads its result.tcl files, GDS and extractions, and
runs the eight twins 3 at a time in `build/rclamp/twin/{sim,area,wire}/` (about 40 s
wall); `build/rclamp/twin/sim_figures.txt` lists both figures of each. No twin writes a
result.tcl: they check the table, they never feed it.

| figure | sign-off | twin | corner | sign-off / twin | apart | tolerance |
|---|---|---|---|---|---|---|
| leak_standby | supply branch current, `op` | sum of the currents each device terminal on the VDD net draws, one 0 V ammeter per terminal (558) in the run's copy of the netlist | sf85 ext. | 14.110 / 14.109 nA | 0.005 % | 2 % |
| rail_peak_v | one B-source pulse, `.meas max v(vdd)`, 10 ps | PWL ramp plus an EXP source that takes the decay back out; VSS through an ammeter; `vecmax` of v(VDD) - v(VSS); 20 ps | ssm40 ext. | 2.3978 / 2.3960 V | 0.07 % | 2 % |
| rail_peak_v_10pf | the same, 10 pF | the same twin, 10 pF | sfm40 ext. | 2.3948 / 2.3927 V | 0.09 % | 2 % |
| powerup_peak_i | PWL ramp, `.meas max` of the supply current, 5 ns to 3 us | behavioural ramp (no breakpoint at its end, where the peak is), `vecmax` of the VSS return current, 2 ns to 1.5 us | sf85 ext. | 11.575 / 11.557 uA | 0.16 % | 2 % |
| on_time_ss | integral of the flag v(VG) > 0.6 V, PWL edge | VG's rising to falling 0.6 V crossing (trig/targ), PULSE edge | ss85 ext. | 2455.1 / 2452.9 ns | 0.09 % | 2 % |
| area_total | Magic's box of the top cell | KLayout: bounding box of every drawn shape of the GDS, merged, labels left out | - | 0.0056353 / 0.0056353 mm2 | 0 | 0.5 % |
| wire_r_vdd | wire.tcl: the port's resistors cut out, terminals of the devices gated by VG tied, 1 A into the port | ngspice on every resistor of the extraction (all nets, rshunt for the floating ones), discharge fingers found by their channel (one terminal on each rail, 400), port grounded, 1 A into the tie | nominal | 0.092520 / 0.092520 Ohm | 0 | 0.5 % |
| wire_r_vss | as above | as above | nominal | 0.102381 / 0.102381 Ohm | 0 | 0.5 % |

The agreement is relative to the larger figure, |a - b| / max(|a|, |b|); no twin may ask
for more than 15 %. A factor of 2 is 50 % apart, a swapped sense 200 %, the rail's
minimum taken for its peak 100 %: the test's unit case shows each fails even at 15 %.
With the sign-off's figures corrupted in a copy of the build (leakage x2, ssm40 peak read
as 1 V, sfm40 peak as 0, power-up current negated, on-time x2, area / 2, wire_r_vdd x2,
wire_r_vss / 2) all eight figure tests failed, each with both figures in its message.
The corner is fixed, not looked up as the worst: a figure made to look better would
otherwise hand the check to another corner. A twin run that crashes or loses its figure
fails too. The ESD twins also check their own stimulus (the
VSS return current peaks at the spec's 1 A), and the wiring twins that each carries 1 A
through its port and ties all 480 fingers. (Figures of issue 9's sign-off; the
rail_peak_v twin stays at ssm40, where the row's worst was when it was written: the worst
is now sfm40, 2.42 V, 1 % above.)

What the twins cannot see: both formulations share the models, the corner set-up and the
extraction, so they check how a figure is measured, not the physics under it; and an
offset as small as the 10 ns of the supply edge (0.5 % of the on-time) is inside the
tolerance.

## Corners, extraction, mismatch (`spec/usrail.spec`)
15 corners: tt, ff, ss, sf, fs at -40, 27 and 85 C. Each pairs the FET section with an
R/C set and a Magic extraction style (the spec gives the reason per pair): ss and fs with
low R and C (shortest detector RC, on-time) and high-R low-C wiring (highest peak); ff and
sf with high R and C (longest RC, power-up) and high-R high-C wiring; tt nominal. The
xhigh_po temperature coefficient that ngspice drops (R reads the same at -40 and 85 C) is
applied through the resistor's length per corner: R is 17 % above its 25 C value at
-40 C and 14 % below at 85 C (`lib/usrail/corner.tcl`; a test fails if ngspice ever
starts honouring the card's coefficient, which would count it twice).

Mismatch: 40 fixed-seed runs (the kit's `_mm` sections) of leakage at ff 85 and sf 85 C,
power-up at ff 85 C and on-time at ss 85 C, in both views, 5 runs per ngspice process.
A row judged on mismatch passes only if its worst run passes; `check` prints mean, sigma
and the worst run.

## What the models do not show (state in the datasheet)
- nfet/pfet_01v8 have igcmod = igbmod = 0 and agidl = 0: no gate tunnelling and no GIDL.
  Leakage is junction and subthreshold only; the discharge device's GIDL at 1.2 V is missing.
- ngspice's default gmin (1e-12 S per junction) would add about 0.5 nA across the
  extracted netlist's nodes, all of the -40 C figure: the leakage bench sets 1e-15 S, so
  its figure is the devices' own current.
- res_xhigh_po's temperature coefficient is lost in ngspice; usrail applies it through the
  length (above). The heads' own coefficient (under 0.3 % of R) is left out.
- Above about 3.8 V the 1.8 V devices' impact ionisation runs away in the models; the ESD
  bench stops at 3.9 V, so a figure there is a lower bound, marked `*` (and fails 3.6 V).

## Planted faults (`cell.tcl`, built by the same layout script with a switch)
`usrail faults rclamp` builds each one in its own folder (build/rclamp/faults/NAME/) and
counts it caught only when its own check breaks for the named reason; anything else
(a crash, a missing figure, an error elsewhere) reads "not caught" and says why.

| fault | what the script draws | caught by | caught when |
|---|---|---|---|
| spacing | a VSS metal1 stub 0.1 um from the ring's metal1 | DRC | an error naming met1.2 touches the marked place |
| width | a tenth of the discharge fingers left out (48 of 480), layout only | LVS | topology matches, property error on XMD alone (w 2160/2400) |
| guardring | no guard ring around the discharge device | ring check | FAIL verdict |
| ringgap | the ring opened by a 1 um gap, substrate still tapped | ring check | FAIL (DRC and LVS are clean) |
| ring_float | every mcon of the ring removed: tap, licon, li1 kept | ring check | FAIL: ring net floating (DRC and LVS are clean) |
| ring_far | ring deleted, one tied p-tap ring 2 um outside the cell | ring check | FAIL: n-diffusion up to 26 um from a ring contact |
| ring_ntap | the ring drawn with n implant | ring check | FAIL: no p-tap ring around the gates |
| w10 | the discharge device at a tenth of its width (40 fingers) | rail_peak_v, extracted, 15 corners | every corner stops at the 3.9 V guard: at least 3.9 V |
| capopen | the via3 tying both MIM top plates to VX left out | on_time_ss, extracted, ss corners | the clamp never fires: 0 ns |

The ring check (lib/usrail/guardring.py, KLayout) extracts the wiring (tap, licon, li1,
mcon, metal1-5 with the port labels; p-taps are never joined through the substrate),
takes as discharge device every NMOS finger between the VDD and VSS nets, and requires
each inside a closed p-tap ring whose net is VSS, with every discharge n-diffusion within
LU.2's 15 um (`lu.ptap.dist` in lib/layout/sky130_rules.tcl) of the ring's licon cuts.
The good cell: 480 discharge fingers, worst distance 13.01 um (milestone 1: 400, 13.12 um). Magic's DRC also flags
ring_far, ring_ntap and guardring (LU.2, diff/tap.10); ringgap and ring_float only the
ring check sees.

The ESD run of w10 reaches the bench's 3.9 V runaway guard at every corner, so its
figure is a lower bound, and a lower bound above an upper limit proves the limit broken
(against a >= limit it proves nothing, and the catcher does not count it). The capopen runs leave the MIM plates floating: every DC
operating-point method fails on that node, ngspice's transient operating point then
succeeds (the supply starts at 0 V, so all nodes are 0), and the parser reads those
warnings as recovered, not as a crash.

## Independent twins of the layout checks (`tests/xcheck_layout.test`, `lib/usrail/ktwin.py`)
Each layout figure of the table is measured a second time by another tool on the same
GDS, after the sign-off, and must agree with it; each twin must also catch the planted
fault of its figure. Runs go 3 at a time in `build/rclamp/twin/{drc,lvs,latchup,ring}/`;
`build/rclamp/twin/layout_figures.txt` lists what they found.

| figure | sign-off | twin | good layout | fault |
|---|---|---|---|---|
| drc_clean | Magic drc(full), 0 | the kit's KLayout deck `sky130A_mr.drc`, feol + beol + offgrid groups, 236 rule categories | 0 errors | spacing: m1.2 (1) at the marked place, m1.3ab (1) |
| lvs_match | Magic extraction + netgen, match | the kit's KLayout LVS deck `sky130.lvs` against the same schematic (written as SPICE elements), plus a census per device class | match; nfet 5 devices, 487 fingers, 2410.84 um (with XNB; not rerun since); pfet 4, 38, 182.42 um; MIM 1010.68 um2; xhigh_po L 13.6 W 0.35: equal both sides | width: mismatch on XMD alone, W 2160/2400, 439/487 fingers |
| guard_ring | guardring.py, PASS, 13.01 um | (1) Magic drc(full) latch-up and tap rules (LU.*, diff/tap.*, licon.16) on the GDS read back | 0 | guardring 491 LU.2, ring_far 420 LU.2, ring_ntap 491 LU.2 + 358 diff/tap.10 |
| | | (2) `ktwin.py ring`: nets grown from the labels shape by shape, no netlist extractor; largest distance by branch and bound | PASS, 480 fingers, 12.994 um | FAIL on guardring, ringgap, ring_float, ring_ntap (480 fingers outside, 82.9 um) and ring_far (420 diffusions beyond 15 um, 26.41 um: guardring.py says 420 and 26.42) |

Left out of the KLayout DRC: the seal-ring group (no seal ring in a cell), the
floating-metal group (optional, not a rule of the manual; it finds nothing here either)
and the density deck (`met_min_ca_density.lydrc`, chip-level windows after fill). The
deck found no error on the good layout that Magic does not, so no rule had to be left
out of the comparison. The KLayout LVS deck is stricter on W than netgen (1 %): the
schematic's XMD one finger short (milestone 1: 1995 of 2000 um) fails it. Its schematic side has
the two detector caps joined as the layout has them. Magic sees neither ringgap nor
ring_float (the substrate stays tapped within 15 um); the second ring check does.
Runtime: KLayout DRC 12 s, KLayout LVS 11 s, Magic drc(full) 9 s per layout, ring check
3 s; 14 runs, 47 s wall on 2 cores (95 s CPU).
