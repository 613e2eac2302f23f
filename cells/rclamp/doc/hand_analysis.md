# rclamp: hand analysis for milestone 1

First-principles estimate of every binding clamp row, beside the figure the sign-off
measured (extracted view unless said; worst corner of 15, mismatch included). Each brief
limit is then confirmed or revised. The device figures used are read off the kit's
models the way a designer reads a characterisation sheet (one device, one corner); the
circuit figures are not.

Design (issue 9): detector R = 100 kOhm (xhigh_po, l = 13.6) and C = 2 x 1.0 pF MIM,
tau = 200 ns nominal; chain inv1 (2/0.25 p, 2/0.15 n), inv2 (0.42/4 p, 8/0.15 n), inv3
(80/0.25 p in 16 fingers, 0.42/3 n; 0.42/8 before the release fix), gate bleed XNB (0.42/4
n, gate and drain on VG), XCB 53 fF from B to VDD; fast path XPF, a pfet from
VDD to VG gated by VX, 100/0.25 in 20 fingers; discharge nfet_01v8 W = 2400 um, L = 0.25,
480 fingers of 5 um. (Milestone 1 had no XPF and W = 2000 um, L = 0.18, 400 fingers; its
figures are kept below where they explain the change.)

Device figures (kit models, per um of width):

| figure | ff 85 C | sf 85 C | ss 85 C | tt 27 C |
|---|---|---|---|---|
| nfet L = 0.18 off current, Vds = 1.2 V | 10.3 pA | 14.6 pA | 5.0 pA | 0.46 pA |
| pfet L = 0.25 off current, Vds = 1.2 V | 0.80 pA | 0.57 pA | 0.59 pA | 0.24 pA |
| nfet L = 0.18, gate = drain, current at 2.0 V | 0.51 mA | 0.50 mA | 0.46 mA | 0.53 mA |
| XN3 (0.42/8) current at Vgs = Vds = 1.2 V | 2.24 uA | 2.13 uA | 1.59 uA | 2.12 uA |
| nfet L = 0.25 off current, Vds = 1.2 V (one 5 um finger) | 3.8 pA | 5.7 pA | 1.8 pA | 0.08 pA |
| nfet L = 0.18 off current, the same finger | 9.7 pA | 13.9 pA | 4.3 pA | 0.22 pA |
| nfet L = 0.25, gate = drain, current at 2.0 V | 0.41 mA | 0.41 mA | 0.37 mA | 0.43 mA |
| pfet L = 0.25, Vsg = 2.2 V, Vsd = 1.5 V | 174 uA | 147 uA | 149 uA | 159 uA (ss -40 C: 147 uA) |
| pfet L = 0.25, Vsg = 0.28 V, Vsd = 1.2 V | 0.21 nA | 0.02 nA | - | - |

nfet_01v8 card (tt): cj = 1.34 fF/um2, cjsw = 0.037 fF/um, cgdo = 0.245 fF/um; gate oxide
Cox about 8.4 fF/um2.

## Standby leakage (brief <= 500 nA)
In standby VX = VDD, A low, B high, VG held low by XN3: the discharge device is off with
the full rail across it, and dominates.

  I = W x Ioff,n + (W(XP3) + W(XPF)) x Ioff,p + chain
    = 2400 x 5.7 pA + 180 x 0.57 pA + (under 0.1 nA) = 13.8 nA at sf 85 C (ff 85 C: 9.3 nA)

Measured: 14.1 nA at sf 85 C (schematic 13.2 nA), worst of 40 mismatch runs 14.35 nA;
ff 85 C 9.8 nA (worst mismatch run 10.0 nA). Milestone 1 (W = 2000, L = 0.18): 28.2 nA at
sf 85 C, 19.9 nA at ff 85 C. L = 0.25 cuts the off current per um 2.4x (table); the 20 %
more W gives back part of it, so the total halves. The sf corner, not ff, is the worst:
its nfet off current is the higher one. (The leakage bench sets ngspice's gmin to 1e-15 S: the default 1e-12 S put
about 0.5 nA of shunt current across the extracted netlist's junction nodes.)

Limit: confirmed at 500 nA. The estimate sits 35x under it; the models carry no gate
tunnelling and no GIDL (igcmod = igbmod = agidl = 0), so silicon will read higher, and
the margin is there for that. No revision.

## Peak rail voltage, 1 A pulse, unpowered, no added rail capacitance (brief <= 3.6 V)
Two peaks compete.

Early peak, while the trigger path is still turning the gate on. The rail capacitance
is the discharge device's drain junction and gate overlap (W = 2400 um, 240 drain strips):

  C_rail = AD x cj x 0.56 + PD x cjsw x 0.6 + W x cgdo
         = 348 x 1.34 x 0.56 + 2540 x 0.037 x 0.6 + 2400 x 0.245 = 0.26 + 0.06 + 0.59 = 0.91 pF
  (0.56, 0.6: junction capacitance at about 2.5 V reverse bias; milestone 1: 0.76 pF)

The pulse rises at a = 0.1 A/ns, so with nothing conducting the rail follows
V(t) = a t^2 / (2 C_rail), and the rail stops rising only when what conducts takes the
pulse's a t. Written with the issue's t_d, the time the rail runs free:

  V_early = a t_d^2 / (2 C_rail) = I_pk t_d^2 / (2 t_r C_rail)

### Milestone 1: three stages (VX -> inv1 -> A -> inv2 -> B -> inv3 -> VG)
t_d was three gate delays at a 2-3 V rail, about 0.2 ns: 1 A x (0.2 ns)^2 / (2 x 10 ns
x 0.76 pF) = 2.6 V. Measured: 2.80 V schematic, 2.71 V extracted, ssm40, at 0.26 ns.
What the simulation shows at that peak (schematic, ssm40, the pulse at 26 mA): XP3, the
chain's last stage, was giving only 6.4 mA (0.10 pC into the gate by then): its gate B
had been dragged up to 0.92 V with the rail by XCB (the cap that keeps a power-up ramp
from false-triggering), so inv2 had to pull B down against its own delay cap before XP3
could drive. The discharge channel took 14.4 mA at VG = 0.73 V; the rest charged C_rail.

### Issue 9: one stage (XPF: VX -> VG) beside the chain
In an event VX stays near 0 V (2 pF to VSS, 100 kOhm to the rail: 0.15 V at the peak).
XPF conducts as soon as the rail passes |Vtp|; its gate drive is then the whole rail, not
a node that must first be pulled down. Its latency is one stage:

  t0 = sqrt(2 C_rail |Vtp| / a) = sqrt(2 x 0.91 pF x 0.7 V / 0.1 A/ns) = 0.11 ns
  (measured: the rail at 0.7 V at 0.126 ns)

and from there XPF's current, drawn straight from the rail, is itself a sink of the
pulse: at a 2.2 V rail, Vsd = 1.5 V, 100 um x 147 uA/um = 14.7 mA at ss -40 C (table).
With the discharge channel at VG about 0.7 V taking about 11 mA (the 2400 um device at
milestone 1's figure, 14.4 mA / 2000 um, less its longer L), the 27 mA of the pulse at
0.27 ns is met at about 2.2-2.3 V:

  V_early ~ 2.3 V (t_d, the free-run time that gives it: sqrt(2 x 0.91 pF x 2.3 V / 1e8 A/s)
  = 0.20 ns: the same time as before, with 20 % more rail capacitance and the pulse met
  by the fast path's current instead of waiting for the chain)

Measured (schematic, ssm40): 2.29 V at 0.27 ns; XPF 13.6 mA, XMD 11.4 mA, XP3 -0.6 mA at
the peak, XPF's charge into the gate 0.71 pC by then (7x the chain's 0.10 pC).
Extracted, the early peak is the worst one at the cold corners: 2.42 V @sfm40 (0.38 ns),
2.40 V @ssm40: the extraction adds wiring resistance in XPF's and the discharge gate's
path and series resistance on the rail.

Not by W alone: the same cell without XPF (its 20 fingers removed from the netlist, W =
2400, L = 0.25) peaks at 3.09 V schematic ssm40 and 3.02 V extracted sfm40; with XPF 2.29
and 2.42 V. At milestone 1's W and L, XPF at 80 um alone took the schematic worst from
2.80 to 2.14 V and the extracted worst from 2.71 to 2.32 V (sweep of XPF's width at W =
2000, schematic worst: 20 um 2.52 V, 40 um 2.32 V, 80 um 2.14 V, 160 um 2.09 V, where the
late peak takes over). At W = 2400, L = 0.25: 80 um 2.37 V, 120 um 2.23 V; 100 um is
what fits between XCB and the resistor's VDD drop.

### Late peak, at full current (t = 10 ns)
The chain and XPF hold VG at the rail, so the device is diode-connected and must carry
1 A / 2400 um = 0.42 mA/um, which takes 2.0 V (sf, ff: 0.41 mA/um at 2.0 V) to 2.1 V
(ss 85 C: 0.37 mA/um at 2.0 V). The 1 A also crosses the wiring: 0.093 + 0.102 Ohm
nominal (`usrail wire`), about 1.45x that in the high-R extraction the ss and fs corners
use, 0.28 Ohm:

  V_late = 2.1 V + 1 A x 0.28 Ohm = 2.38 V (ss 85 C)

Measured: 2.37 V @ss85 extracted (2.35 V @fs85), at 10 ns; schematic 2.19 V (no wiring).

  V_peak = max(V_early, V_late) = 2.3-2.4 V

Measured: worst of 15 corners 2.42 V @sfm40 extracted (the early peak), 2.29 V @ssm40
schematic; milestone 1: 2.71 V @ssm40 extracted, 2.80 V schematic. With 10 pF added to
the rail: 2.40 V @sfm40 extracted (stretch row rail_peak_v_10pf).

Where it stops: the early and late peaks are now within 0.05 V of each other extracted
(2.42 V cold, 2.37 V hot). Cutting one raises the other: a larger XPF does not fit in the
floorplan as drawn, and more W lowers the late peak but adds gate and rail capacitance
(with XPF at 80 um the schematic early peak stays at 2.37 V from W = 2400 to 2800:
the extra gate charge eats what the extra width gives) and leakage (15.3 nA at 2800). L = 0.25 at W = 2000 would keep the leakage at
11 nA but its late peak is 2.41 V schematic, about 2.65 V extracted.

Limit: confirmed at 3.6 V; the design holds it with 33 % margin after extraction at the
worst corner, and meets issue 9's 2.5 V with 0.08 V to spare. No revision.

## Power-up current, 1 us ramp to 1.2 V (brief <= 1 mA)
Nothing should conduct: the detector's RC lags the ramp by at most tau x dV/dt =
200 ns x 1.2 V/us = 0.24 V (0.28 V with hh R and C), far short of inv1's trip near
mid-rail, so VX follows the rail and the chain stays in standby. The supply then only
charges capacitance:

  I = (C_det + C_rail + C_B) x dV/dt = (2.0 + 0.9 + 0.3) pF x 1.2 V/us = 3.8 uA

(C_rail here at low bias, junctions near their zero-bias value: about 0.9 pF; C_B: XCB and
XP3's gate, which ride up with the rail.)

The fast path must stay off here: its gate is VX, so its drive is the lag itself, Vsg
<= 0.28 V, deep in subthreshold: 100 um x 0.21 nA/um = 21 nA at ff 85 C (table; 2 nA at
sf 85 C), against XN3's hold-down of about 2 uA with B high: XPF's own share of VG is a
few mV, and it cannot lift VG the way wiring capacitance on B once did.

Measured: 11.6 uA at sf 85 C extracted, 5.6 uA schematic; 9.9 uA worst mismatch run at
ff 85 C (milestone 1: 14.3 uA, 6.5 uA, 11.2 uA). VG's highest value during the ramp, at
ff 85 C near 0.9 us (rail about 1.05 V): 0.22 V schematic (0.21 V with XPF taken out, so
the chain's XP3, its gate B a little behind the rail, sets it, not XPF), 0.27 V extracted
(0.27 V at sf 85 C too): the 2400 um device stays in subthreshold there. The extracted view adds the grid's and the caps' wiring capacitance to the rail,
and at 85 C the off-state leakage adds a few uA as the rail passes 1 V.

Limit: confirmed at 1 mA (70x margin). A false trigger would draw the discharge
device's on-current, about 0.5 A: the limit separates the two cases by orders of
magnitude either way. No revision.

### The power-up cliff (stretch row ramp_fast_t)
A faster ramp leaves VX further behind: the lag is tau x dV/dt, and the clamp fires once
it reaches the fast path's (and inv1's) turn-on, about |Vtp| = 0.45-0.6 V hot, 0.65-0.7 V
cold. With tau = 200-240 ns (hh R and C at the ff and sf corners):

  ramp 1 us: 0.24-0.29 V   500 ns: 0.48-0.58 V   200 ns: 1.2 V (the RC never catches up)

so the cliff sits between 500 and 200 ns hot, nearer 200-100 ns cold (higher |Vtp|, and
ll's shorter tau at ss and fs). Measured, fastest ramp of the list keeping the current
under 1 mA, extracted: 500 ns at tt27, tt85, ff27, ff85, sf27, sf85, fs85; 200 ns at
ttm40, ffm40, ss27, ss85, fsm40, fs27; 100 ns sfm40; 50 ns ssm40. Past the cliff the
discharge device conducts: at W = 1000 (milestone 1's sweep) 3.6 uA at 1 us became 184 mA
at 300 ns. The brief's 1 us row thus has a factor of 2 in ramp rate at the worst corners.

## On-time at ss (brief >= 300 ns)
After a 10 ns step to 1.2 V the gate stays on while, in turn:
1. VX charges to inv1's trip (about mid-rail): t1 = tau ln 2. At ss 85 C with the low R/C
   set, R = 100 kOhm x 1700/2000 x 0.86 (xhigh_po at 85 C) = 73 kOhm, and
   C = 2 x 1.78 fF/um2 x 22.26^2 um2 = 1.76 pF (low MIM set): tau = 129 ns, t1 = 89 ns.
2. The weak XP2 (0.42/4) pulls B up through XP3's threshold, 0.7 V, against
   C_B = XCB 53 fF + XP3 gate 80 x 0.25 x 8.4 fF + XN3 gate 28 fF = 0.25 pF, with about
   1.5 uA: t2 = 0.25 pF x 0.7 V / 1.5 uA = 117 ns.
3. The weak XN3 (0.42/8, 1.6 uA at ss 85 C) discharges VG from 1.2 V to 0.6 V against the
   discharge device's gate, 2400 x 0.25 x 8.4 fF + 2 x 0.59 pF overlap = 6.2 pF:
   t3 = 6.2 pF x 0.6 V / 1.6 uA = 2.3 us.

  t_on = t1 + t2 + t3 = 2.5 us

The fast path does not shorten it: XPF turns off once VX is within |Vtp| (about 0.5 V)
of the rail, after tau ln(1.2/0.5) = 113 ns, before XP3 lets go (t1 + t2 = 206 ns), and
while both are on they hold VG at the rail together.

Measured: 2.46 us at ss 85 C extracted (schematic 2.24 us), worst mismatch run 2.42 us
extracted (2.21 us schematic)
(milestone 1: 1.82 us, 1.65 us, 1.80 us; the longer L and larger W add gate charge).
The gate discharge dominates, so the on-time grows with W; the detector's RC sets only a
tenth of it.

Limit: confirmed at 300 ns (8x margin). No revision. A long on-time is harmless for an
unpowered ESD event; on a powered rail it is a brown-out risk, which the powered-event
stretch rows of a later issue measure.

Issue 9, release (next section): XN3 is now 0.42/3 (2.7x the current of 0.42/8) and the
gate bleed XNB (0.42/4, gate and drain on VG) discharges VG beside it, so step 3 is
  t3 = 6.2 pF x 0.6 V / (2.7 x 1.6 uA + about 3 uA of XNB at VG 0.6-1.2 V) = 0.5 us
  t_on = t1 + t2 + t3 = 0.7 us at ss 85 C
Measured (schematic): 0.96 us at ss 85 C, 1.05 us ss 27 C, 1.29 us ss -40 C (before:
2.24, 2.24, 2.39 us); extracted and mismatch: see "Release on a powered rail".

## Release on a powered rail (issue 9, stretch rows release_i <= 500 nA, brownout_t <= 200 ns)
bench_release: the rail at 1.2 V behind 10 Ohm, the brief's 1 A pulse on top (0 -> 1 A in
10 ns, 150 ns decay), from the powered operating point.

### What held the rail down (measured before the change, schematic)
Not the chain. At every one of the 15 corners A stays below 0.05 V through the whole run
(VX starts at 1.2 V, the rail peaks at 2.6-2.8 V, so VX never falls below inv1's trip,
about 0.4 x VDD; at 2 A, rail 2.9-3.2 V, still below 0.05 V at the six corners tried), so B is
never pulled low and XP3 never turns on. What turns the gate on is XPF: its gate VX
lags the pulse by about 1.2 V, it charges VG to 1.3-1.6 V, and it is off by 50-100 ns,
when VX is within |Vtp| of the falling rail. After that VG has no pull-up
and one pull-down, XN3, whose gate is B; B rides with the rail through XCB (B - VDD =
+0.06 to +0.26 V at 300 ns). The rail falls below VG (the 2400 um device at VG = 1.4 V
takes far more than the 120 mA the supply can give through 10 Ohm), so XN3's drive is the
drooped rail itself, 0.3-0.7 V, and the loop closes: VG high -> rail low -> XN3 starved ->
VG stays high.

  ssm40, schematic    t = 300 ns         t = 2 us
  VDD                 0.38 V             0.45 V
  VX / A / B          0.88 / 0.00 / 0.64 0.45 / 0.04 / 0.65
  VG                  1.17 V             0.95 V
  XN3's current       2.4 nA (500 ns)    23 nA

Estimate of the hold: VG must fall from about 1.2 V to about 0.6 V (where the device's
current at a 1 V rail drops under the supply's 20 mA) against C_G = 6.2 pF, with XN3 at a
0.45 V gate giving 10-50 nA: t = 6.2 pF x 0.6 V / 30 nA = 120 us. Measured: VG fell 0.22 V
in 1.7 us (ssm40; the reverse leakage of XP3 and XPF into the low rail helps XN3), the
rail stayed at 0.38-0.72 V, release_i 48-81 mA and brownout_t 3.0-3.94 us (at 9 of 15 corners
still below 1.0 V at the run's end). The latch is VG's stored charge plus a rail-powered
pull-down, not a held chain; the brief's suspect (XP2 too weak to recharge B at a drooped
rail) would bite only if the chain fired, which this pulse does not do.

### The change: a pull-down driven by VG itself
XNB, a diode-connected nfet from VG to VSS: its drive is VG, 0.5-1 V above the drooped
rail, so it keeps conducting while the rail is low; in standby VG = 0 and it is off.
Then XN3, with B back at the recovered rail, finishes. How strong:

- too strong (1/0.5, tried first): VG falls to a threshold in tens of ns and the
  powered rail never drops under 1.0 V, but the clamp also lets go of an UNPOWERED pulse
  while its tail still flows. At 2 A the tail is 10 mA at 800 ns, and the 2400 um device
  needs VG near 0.7 V to take it at under 3.6 V (measured fs 27 C: 8.9 mA at VG = 0.72 V,
  3.2 V). With 1/0.5 the rail passed 3.6 V within the 1 us window at every corner tried
  at 2 A, and at fs 27 and fs 85 C even at 1 A (the search's figure fell to 0 there).
- too weak (0.42/4 with XN3 kept at 0.42/8): the 2 A tail is held, but VG lingers near a
  threshold: brownout 0.4-1.2 us (27-85 C), release_i up to 0.4 mA at fs 85 C.
- chosen: XNB 0.42/4 and XN3 0.42/3. The bleed at VG = 1.2-1.5 V is about 3-6 uA (VG
  falls about 0.7 V/us from 1.5 V), slowing as VG nears a threshold, which is what holds
  an unpowered tail; once the rail is back, XN3 at 2.7x its old strength takes VG to 0.

Estimate for the chosen sizes: the pulse itself keeps the rail up while it exceeds what
the device takes at a 1 V rail; with VG falling at about 0.7 V/us from 1.5 V, VG is near
0.9 V at 1 us, where the pulse is down to 3 mA and the rail would droop. Whether it
droops is a matter of tens of mV of VG (the device's subthreshold slope), so the estimate
gives no more than "borderline, corner-dependent": it is the measurement that decides.

Measured (schematic, all 15 corners): brownout_t 0 ns everywhere (the rail never goes
below 1.0 V), release_i -74 to +4.6 nA (the cell's leakage, back in standby; negative: the
rail still settling by microvolts); before: 3.0-3.94 us and 48-81 mA. Extracted: see the
table below.

Extracted (RC extraction, all 15 corners; sign-off run of this design with the stretch
searches pulse_max_i, ramp_fast_t, b_cap_* and rail_peak_v_10pf left out, see below):

| figure | before (issue 9 design) | after, schematic worst | after, extracted worst |
|---|---|---|---|
| release_i | 48-81 mA schematic, 52.5 mA extracted ssm40 | 4.6 nA @ss85 | 154 nA @ss85 (all others -108 to +2.3 nA) |
| brownout_t | 3.0-3.94 us schematic, 3.85 us* extracted ssm40 | 0 ns, every corner | 619 ns @ss85; 0 ns at the other 14 |
| on_time_ss | 2.24 us schematic, 2.455 us extracted ss85 | 964 ns @ss85 (mm worst 944 ns) | 1095 ns @ss85 (mm worst 1064 ns) |

The extracted ss85 run is the one that misses brownout_t: its rail spends 0.62 us below
1.0 V and then comes back (release_i 154 nA, back in standby). Not probed further; read as
the "borderline, corner-dependent" case of the estimate (hot, slow XNB and XN3, and the
extraction's wiring on the gate).

Cost: the on-time at ss falls from 2.24-2.39 us to 0.96-1.29 us (schematic; the 300 ns
floor keeps a 3x margin, see the on-time section); the other binding rows, extracted worst
after (before): leakage 14.11 nA @sf85, mismatch worst 14.31 nA (14.1, 14.35); peak rail
2.427 V @sfm40 (2.422 V); power-up 8.2 uA @sf85, mismatch worst 7.8 uA @ff85 (11.6, 9.9);
area 0.005635 mm2 (same); DRC 0, LVS match, ring pass, 9 of 9 faults caught;
b_cap_vss falls from 37 to 23 fF (XN3's gate is shorter), b_cap_margin unchanged (100 fF
at 85 C).

### Where the stretch targets stop
release_i <= 500 nA is met at every corner in both views; brownout_t <= 200 ns at every
corner in the schematic and at 14 of 15 extracted (ss85: 619 ns). The sizing has no slack: at 0.42/4 + 0.42/2 the 2 A tail failed again at fs, at
0.42/4 + 0.42/4 brownout came back at fs 85 C (0.96 us, release_i 0.53 uA). The floor is
physical: a clamp that sees only its rail cannot tell the supply's current through 10 Ohm
from a pulse's tail, both a few tens of mA into a rail the device holds down. Holding an
unpowered tail for about 1 us (pulse_max_i, 2 A) and letting go of a powered rail within
200 ns ask for the same VG at the same time; the bleed is set where both pass by a margin
of one L step. A larger powered event (one that fires the chain: VX below about 0.4 x the
rail, a rail above about 3 V from 1.2 V) would bring back the brief's mechanism (XP3 held
on, XP2 recharging B from a drooped rail); it was not seen at 2 A on the powered rail
and is not covered by a row.

## Release under the pulse: the largest safe pulse (stretch row pulse_max_i)
On an unpowered rail the clamp does not hold for the pulse's whole 150 ns decay. With
the rail at 2.2-2.4 V, VX recharges through R towards it, and the fast path turns off
once VX is within |Vtp| of the rail: VX(t) = V (1 - exp(-t/tau)) reaches V - |Vtp| at
t = tau ln(V/|Vtp|) = 200 ns x ln(2.3/0.5) = 0.3 us at most, less hot (lower R at
85 C's xhigh_po and ll's shorter tau); the chain holds longer only if the pulse fired it.
When the gate falls the tail current, I_pk exp(-t/150 ns), charges the rail's ~1 pF at
I/C: 2 A x exp(-2) = 0.27 A at 300 ns is 0.27 V/ns, so the rail climbs until the RC
sees the edge and fires again. Whether that relaxation stays under 3.6 V depends on the
tail current at the release: twice the amplitude, twice the overshoot. Measured
(extracted, list 1 1.5 2 2.5 3 A): 2 A holds at ttm40, tt27, ffm40, ff27, ssm40, sfm40,
sf27; 1.5 A at the other eight, where the release comes earlier or the device is weaker
(in the schematic 2.5 A aborts near 3.6 V at tt85 and ss27: a failure by the search's rule). Holding the
gate for the whole pulse needs a longer hold on an unpowered rail, which the release on a
powered rail (above) forbids: the clamp cannot tell a pulse's tail from a supply through
10 Ohm by the rail alone.

## Area (brief <= 0.015 mm2)
- discharge device: 480 fingers at a 0.55 um pitch (L 0.25 plus a contacted S/D 0.30) is
  264 um of gate, folded into 11 rows of 43-44 (24 um) so every n-diffusion stays within
  LU.2's 15 um of the ring; a row with its gate buses and metal2 band is about 8 um tall:
  11 x 8 = 88 um. With two 10.4 um side rails (metal1-metal5, 1 A) and the ring: 48 x 90 um.
- detector and chain: two 22.2 um MIM caps side by side plus the chain rows: 48 x 28 um
  (XPF sits in the pfet row right of XCB, in space that was empty).

  A = 48 x 118 um = 0.0057 mm2

Measured: 48.6 x 116.0 um = 0.00564 mm2 (bounding box; milestone 1: 48.6 x 97.7 um).

Limit: confirmed at 0.015 mm2 (2.7x margin). No revision.

## The detector three ways (issue 10; milestone 2)
The clamp is three cells that differ only in the detector capacitor: rclamp_mim (two
cap_mim_m3_1), rclamp_mos (an nfet_01v8 gate, XCM) and rclamp_mom (a drawn MOM finger
cap). Every other device, the grid and the benches are shared. The design value is the
MIM pair's, detector_c = 2 x 2 fF/um2 x (22.2 + 0.15)^2 um2 = 1.998 pF: tau = 200 ns.
The comparison table is generated from the sign-off's figures (`usrail datasheet
rclamp`, doc/datasheet.md); what follows is why each detector is drawn as it is.

### The MOS detector: sized for the event, not for the same RC
In standby VX = VDD = 1.2 V, so the gate is inverted and the capacitance per area is
near the oxide's: toxe = 4.148 nm (the kit's card) gives Cox = 3.9 x 8.85 fF/um / 4.148 nm
= 8.3 fF/um2; measured, the device alone at 1.2 V, tt 27 C: 7.74 fF/um2 (poly and
inversion-layer depletion take 7 %). The same RC at 1.2 V then needs 2 pF / 7.74 fF/um2 =
258 um2 of gate: three fingers of 5.83 x 14.85 um fill the cell's width (measured
1.999 pF).

An event, though, starts with VX at 0 V, where the gate is depleted: there the same
device holds 0.57 pF (29 %, tt 27 C; 27 % at ss -40 C). Charging VX to the level where the
chain stops seeing an event takes the integral of C(V) dV, not 2 pF x V:

  Q(0 -> 0.5 V) = about 0.85 pF x 0.5 V = 0.43 pC  (the C-V below 0.5 V, tt 27 C,
                                                    scaled to the 2 pF device)

under half the MIM pair's 1.0 pC, so on the 10 ns step of the on-time row VX follows the
rail more than twice as fast. Measured (schematic, ss -40 C, the on-time bench probed): VX is
0.23 V at 10 ns and 0.35 V at 20 ns (the MIM pair: 0.09 and 0.15 V); the fast path XPF
sees at most 0.97 V of drive, below its cold |Vtp| plus the drive it needs to charge the
discharge gate's 6 pF, which reaches only 0.29 V; inv1's output A stops at 0.66 V, so the
chain never trips: on-time 0 ns, in both views. The cliff, by sweep of mos_wf at ss -40 C
(schematic): 6.6 um (2.28 pF at 1.2 V, 0.62 pF at 0 V) fails, 6.9 um (2.38 pF, 0.64 pF)
fires for 879 ns. The worst ss corner is the cold one: the highest thresholds.

Sized instead for margin on that cliff: mos_wf = 8.75 um, 3.0 pF at 1.2 V and 0.82-0.94
pF at 0 V over the corners (0.82 pF at ss -40 C, 1.27x the cliff's 0.64 pF there), 1.5x
the design value at standby. What the larger
standby capacitance costs: the detector lags a 1 us power-up ramp by tau dV/dt = 300 ns x
1.2 V/us = 0.36 V (about 0.4 V with hh's high R), against the MIM's 0.24-0.28 V, still short of the trip (the fast
path needs |Vtp|, 0.45 V hot); measured power-up peak within 2 % of the MIM cell's (the
table). The sweep of mos_wf (schematic, ssm40 ss27 ss85 ff85 sf85 tt27):

| mos_wf (um) | C at 1.2 V / 0 V, ss -40 C (pF) | on-time at ss | power-up peak | brown-out (stretch) |
|---|---|---|---|---|
| 5.83 (same RC) | 2.01 / 0.55 | 0 ns @ssm40 | 4.3 uA | 0 ns |
| 7.3 | 2.52 / 0.68 | 947 ns @ss85 | 4.7 uA | 261 ns @ss85 |
| **8.75** | 3.02 / 0.82 | 964 ns @ss85 | 5.2 uA | 459 ns @ss85 |
| 11.7 | 4.04 / 1.09 | 986 ns @ss85 | 6.0 uA | 559 ns @ss85 |

The brown-out after a pulse on the powered rail (a stretch row the MIM cell misses at
extracted ss 85 C too) grows with the standby capacitance: the clamp holds the gate for
as long as VX takes to recharge. The cliff wins: a clamp that does not fire on a fast edge
protects nothing.

Leakage. The models carry no gate tunnelling (igcmod = igbmod = 0 in all 180 bins of the
kit's nfet_01v8 tt card) and the source, drain and body all sit at VSS, so the simulated
detector leakage is 0 at every corner: the gap is the whole of the figure. An estimate:
the paper's NMOS cap, 2.0 nm of oxide, leaked 50.9 uA at 1 V over 29 x 28 um, 6.3 A/cm2.
Direct tunnelling through SiO2 falls about four decades per nanometre of oxide in the
published J-V data for 1.5-3.5 nm films; 2.15 nm more oxide and 1.2 V instead of 1 V
give of order 1e-8 to 1e-7 A/cm2, and over the 390 um2 of XCM, 0.04-0.4 pA. An estimate
of an extrapolation, not a measurement: three decades under the clamp's own 0.19 nA at
27 C, five under its 14 nA at 85 C. The sky130 1.8 V oxide, twice the paper's thickness, is why
the MOS detector is viable here at all: the paper's NMOS-cap clamp drew 828 uA.

### The MOM detector: the paper's estimate against Magic's extraction
Drawn as in the paper (Fig. 7): fingers alternate nets along each layer and between the
two layers, so neighbours couple sideways in a layer and through the dielectric between
metal1 and metal2. Metal1 and metal2 at their minimum width and space (0.14 / 0.14 um)
are the densest pair drawn here, 0.88 fF/um2 (metal1-metal4 at their common 0.3 / 0.3
um: 0.79). With the Magic tech file's own nominal figures (lib/usrail/momcap.tcl):

  C_LY: metal1 44 / (0.14 + 0.25) = 112.8 aF/um, metal2 50 / (0.14 + 0.30) = 113.6 aF/um
  C_AY: 133.86 aF/um2 x 0.14 um = 18.7 aF/um
  eq. (1) = L (FX - 1) (C_L1 + C_L2) + L FX C_AY
          = 47.5 x 167 x 226.5 aF + 47.5 x 168 x 18.7 aF = 1.797 + 0.149 = 1.946 pF
  eq. (2) = eq. (1) + FX MY C_edge, C_edge = w C_LY at the 0.14 um end gap: + 5.3 fF

Magic extracts 1.952 pF between the MOM's two terminals (the cell alone), and 48.6 fF
more from the VX fingers to the substrate: eq. (1) is 0.3 % under, eq. (2) 0.03 %. The
paper's 12-15 % and 2-6 % compare its estimates with silicon; here both sides are the
same model: Magic's extractor sums the same sidewall and overlap terms with the same
coefficients (its fringe to the layer below adds nothing in this drawing, where every
finger's neighbours below are its own net's). The agreement checks the drawing (finger
count, lengths, layers, the nets of both sets) and the arithmetic, not the physics; the
extraction styles show how far the tech file itself lets the physics move: the MOM cell
alone at ngspice(hrhc) and (lrhc) 2.562 pF (+31 %), at (hrlc) and (lrlc) 2.170 pF (+11 %:
these "low C" styles give minimum-spaced metal more sidewall than the nominal one, 35.6 /
(0.14 + 0.14) against 44 / (0.14 + 0.25) aF/um on metal1). The extracted view simulates
each corner on its own style, so the MOM cell's corners carry that spread.

In the cell, the capacitance between VX and VSS (substrate included) is 2.009 pF,
0.5 % over the design value. LVS sees the fingers as the metal of VX and VSS, so it
cannot tell a finger set on the wrong net or left floating: the gate mom_c_design_err
can. With the VSS set left floating (fault mom_float, DRC and LVS clean) VX keeps 56 fF
to VSS, 97 % off. (Magic's RC extraction, with extresist, spreads a node's capacitance
over its resistor network and wrote about 2 pF from VX to VSS on that fault as well as
the 1.95 pF to the floating set: the gate reads a capacitance-only extraction.)

Limit (milestone 2): mom_c_design_err <= 10 %, the issue's figure, confirmed. The
detector's capacitance sets the on-time's first step and the power-up lag, tau ln 2 and
tau dV/dt: both rows keep margins of 3x and more (above), so 10 % of tau moves neither
near its limit, while a finger set off its net moves the figure by 50 % or more (97 %
measured). The corner spread of the extraction styles (+11 to +31 %) is not this gate's:
those corners are simulated on their own extraction.

### What stays the same
The discharge device, chain and grid dominate the binding rows: leakage, power-up and
on-time are within a few per cent across the three cells (the table). The peak rail
voltage differs by the fast path's drive: XPF's gate is VX, and the MOS detector, small
at 0 V, lets VX rise sooner, so XPF drives less; MOS about 0.1-0.15 V above the MIM cell at
the cold corners.

## The behavioural view (issue 11): what the model holds, and why the peak follows
The model (`veriloga/rclamp.va`, module `rclamp_beh`) is the transistor netlist's blocks
with the devices replaced by fitted laws, nothing lumped that the circuit keeps apart:

| block | transistor view | model | fitted from |
|---|---|---|---|
| standby leakage | every off device between the rails | ileak e^((V - 1.2)/vdibl) (1 - e^(-V/vt)), e^(tcleak (T - tref)) | cal_leak (DC, 1.32 V down to 0); tcleak between the FET section's temperatures |
| detector | XR into the MIM pair, the MOS gate or the MOM, with inv1's and XPF's gates on VX | rdet; C(VX) = cdet_low .. cdet, a sigmoid step at vcdet (flat for MIM and MOM) | cal_cap: R from VX held at 0, C from the AC current at VX, 0 to 1.2 V |
| rail capacitance | junctions of 2400 um of drain, the grid | c0 + cj / (1 + V/pj)^mj | cal_ramp: what the model without it draws less than the transistors on 10 us and 3 us ramps to 3 V |
| inv1 | XP1/XN1 | A = VDD while VX < vtrip VDD + vtrip0 + (1 - vtrip) rtrip I_d | cal_drive and cal_sub (VX forced, 0.5 to 1.5 V supplies); rtrip from the 10 ns step |
| inv2, inv3, XPF, XNB | XN2, XP2, XCB, XP3, XN3, XPF, XNB | each k (ov^a - ov0^a) tanh(Vds / (vs + vs1 ov)), ov = w ln(1 + e^((Vgs - vt)/w)); B's C to VDD and VSS | cal_drive (on currents, inner nodes forced), cal_sub (near threshold), cal_cap (B), the step (XP2 under load) |
| gate | 480 fingers' gates and their wiring | rg into cg(VG) and cgd to the drains | cal_cap (C-V at 1 MHz); rg from the stiff rail steps, the model run on them |
| XMD | the discharge device | kd (ov^alpha - ov0^alpha) tanh(Vd / vdsat) (1 + lambda Vd), DIBL in ov, behind rwire | cal_iv (DC, gate forced: on, 0.6-3 V, and near threshold, 0-0.6 V); rwire = the cell's wire figures on the corner's extraction |

Figures below: the transistors' from the calibration sweeps (`bin/usrail calibrate
rclamp`, reproducible per corner with `--corners`), the model's from the parameter files
of commit 008f6be and its `make signoff`. What the sweeps taught, each now in the model:
- **The gate lags its driver.** On cal_rail's stiff 1.8 V step (MIM, tt27) the device
  passes 66 mA at 0.44 ns with VG at 1.02 V read at the drivers, where its DC I-V gives
  about 140 mA: the fingers' gates follow VG through the gate wiring. Lumped, rg = 31-65
  Ohm over the 45 fits into cg = 4.1 pF (32.5 Ohm at tt27, MIM). Without it the model's
  early peak came 4 % low at tt27 (a development state of the model, its other fits as
  now); with rg fitted on the rail steps the files give 1.4 % there.
- **inv1 lets go late under load.** At the 10 ns step (MIM, tt27) A falls through VDD/2
  with VX at 0.61 V, against about 0.5 V in the DC transfer with VG held at 0: the 0.26 A
  the device draws lifts the chain's ground through the shared VSS wiring. Put in as a
  shift of the switching point it made the model trip early at low supplies and fire on
  slow ramps (a development state); as a rise per ampere of the device's current (rtrip,
  0.29-1.6 Ohm over the fits; 0 where the clamp barely conducts when inv1 lets go, read
  only above 10 mA, and held under half of what would latch the model at 1.2 V) it acts
  only while the clamp conducts.
- **A power-up is a subthreshold race.** On the 1 us ramp VX lags 0.24 V and B lags the
  rail until XP2 (threshold near 0.9 V) catches up; VG rises to about 0.2 V by coupling.
  There the 2400 um device conducts: 1.0 uA at VG = 0.2 V, 2.9 uA at 0.25 V (VDD 1.0 V,
  sf85, extracted, VG forced), the hump of 2 uA the transistors draw at sf85 between 0.6
  and 1.0 V of the ramp. The chain's drivers and the discharge device are fitted in the
  logarithm from pA to mA near threshold (cal_sub, cal_iv's second sweep), their
  subthreshold widths free; fitted only on their on currents they had no subthreshold at
  all, and the power-up match at sf85 was 15.6 % low (a development state; now 8.4 % high).

What the model leaves out, on purpose or not:
- No mismatch: the behavioural view has no Monte Carlo line.
- The I-V is fitted to 3.0 V; impact ionisation's runaway above about 3.8 V is not in it.
- **VX's coupling to VDD** (XPF's gate over its inverted channel, inv1's pfet): the model
  holds all of VX's capacitance to VSS. In an event the rail lifts VX through that
  coupling and takes drive from XPF, most where the detector is small at 0 V (the MOS
  gate): the model's peak is low at every cold corner, and the MOS cell misses the 10 %
  of beh_match_vpeak at ffm40 and sfm40 (11.3 %). Measured 0.172 pF (VDD driven, VX held
  at 0, MOS ffm40); 0.2 pF added by hand to that corner's model takes its peak from 2.218
  to 2.334 V against the transistors' 2.502 V (6.7 %). Not yet in the model: it needs
  the calibration run again (80 min).
- The power-up at ff85 (13.9-29.3 % high, all three cells): not analysed.

## Sign-off rows (DRC 0, LVS match, guard ring, faults caught, extracted rows met)
Pass/fail rows with no analysis to revise: confirmed as written.

## Milestone 1
Every binding limit is confirmed at the brief's figure; none is revised. The limits are
recorded in spec/milestone1.limits and the spec is marked `milestone 1`; from now on the
spec loader refuses any limit that differs from that record (and any that moves more than
2x from the brief), and the test suite loads the project spec.
