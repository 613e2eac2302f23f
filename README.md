# usrail

A power-rail clamp and an SRAM for a 1.2 V SRAM power domain on SKY130 (sky130A), and
`usrail`, the Tcl tool that signs them off: transistor benches over corners, a Magic Tcl
layout, full-deck DRC, LVS with sizes, a guard-ring rule check, RC extraction, the same
benches on the extracted netlist, planted faults that each check must catch, and a check
of every figure against the specification table (`spec/usrail.spec`, which includes each
cell folder's datasheet of rows).

Cells (one folder each, one sub-folder per view; a folder may hold several variants of
one design, each a cell of its own):

| folder | cells | what | state |
|---|---|---|---|
| `cells/rclamp` | `rclamp_mim`, `rclamp_mos`, `rclamp_mom` | RC-triggered rail clamp: 100 kOhm xhigh_po + a 2 pF detector built three ways (two cap_mim_m3_1; an nfet_01v8 gate; a drawn MOM finger cap on metal1-metal2), three-inverter chain plus a one-stage fast path (pfet VX -> VG) and a gate bleed (diode-connected nfet VG -> VSS: lets go of a powered rail), nfet_01v8 discharge device (W = 2400 um, L = 0.25) in a p-tap guard ring, 1 A power grid on metal1-metal5 | full size, each variant signed off: every binding row met in both transistor views at 15 corners and under 40-run mismatch, DRC 0, LVS match, ring pass, every fault caught; the three compared in `cells/rclamp/doc/datasheet.md` (generated); a behavioural view (Verilog-A, `cells/rclamp/veriloga/`) calibrated per cell and corner, within 10 % of the extracted view on leakage and peak rail voltage at every corner but two of the MOS cell (11.3 % at ffm40 and sfm40: UNMET); see `cells/rclamp/README.md` and `doc/hand_analysis.md` (milestones 1 and 2, issue 11) |
| `cells/sram8t` | `sram8t` | 8x8 8T SRAM | specification rows only (UNMET) |

### The detector three ways (issue 10), full sign-off, 15 corners, both views
| | MOS | MIM | MOM | paper, 65 nm |
|---|---|---|---|---|
| detector C at 1.2 V / least over 0-1.2 V (tt 27 C) | 3.00 / 0.85 pF | 2.00 pF | 2.00 pF; drawn 2.009 pF extracted VX-VSS | 2 pF |
| detector area / clamp area | 496 um2 / 0.00489 mm2 | 1239 um2 / 0.00564 mm2 | 2277 um2 / 0.00670 mm2 | MOS 34x37, MIM 34x34, MOM 36x37 um |
| detector leakage (models: no gate tunnelling) | 0 | 0 | 0 | NMOS cap 50.9 uA; MIM, MOM < 20 pA |
| clamp leakage tt 27 / ff 85 / worst (extracted) | 0.19 / 9.80 / 14.1 nA @sf85 | 0.19 / 9.80 / 14.1 nA | 0.19 / 9.80 / 14.1 nA | NMOS-cap clamp 828 uA, MOM clamp 358 nA (25 C) |
| on-time at ss, worst | 1092 ns | 1094 ns | 1094 ns | |
| power-up peak, worst | 8.26 uA | 8.22 uA | 8.42 uA | |
| extracted peak rail, worst | 2.562 V @sfm40 | 2.427 V | 2.380 V | |

(From `cells/rclamp/doc/datasheet.md`, which `make signoff` regenerates.) The MOS gate,
sized for the same RC at 1.2 V, holds a quarter of that at 0 V, where an event starts:
the clamp then never fired on the 10 ns step at ss -40 C; it is drawn at 3.0 pF. The
MOM's eq. (1) and (2) from the tech file's coefficients meet Magic's extraction within
0.3 % and 0.03 % (the paper's 12-15 % and 2-6 % compare with silicon; here both sides
are the same model); its drawn capacitance is gated within 10 % of the design value
(mom_c_design_err, binding since milestone 2, 0.46 %). The models have no gate
tunnelling: the MOS detector's leakage is estimated, not simulated (0.04-0.4 pA).

### rclamp beyond the brief (issue 9), measured at 15 corners, both views (the MIM cell)
- Peak rail under the brief's 1 A pulse, unpowered, no added capacitance: 2.427 V extracted
  at the worst corner (sfm40; schematic 2.287 V @ssm40), under the 2.5 V design target,
  from a one-stage fast path (a pfet from VDD to VG gated by VX) beside the chain, and the
  discharge device at L = 0.25, W = 2400 um; standby leakage 14.1 nA at sf85 (worst
  mismatch run 14.3 nA), 9.8 nA at ff85.
- Largest safe pulse (rail under 3.6 V for the whole 1 us window, the list 1-3 A): 2 A at
  7 corners, 1.5 A at the hot ones and fs (extracted worst 1.5 A @ff85): the clamp lets go
  under the pulse's tail and the rail climbs. The 2 A aim is not met at 8 corners.
- Fastest safe 0 -> 1.2 V ramp (clamp current under 1 mA): 500 ns at the worst corners
  (tt, ff, sf at 27 and 85 C, fs85), 50-200 ns cold: the brief's 1 us ramp has 2x in rate.
- Brown-out: after a 1 A pulse on the powered rail (supply behind 10 Ohm) the clamp lets
  go: the rail stays above 1.0 V at every corner but extracted ss85 (619 ns below it), and
  2 us after the pulse the cell draws its standby current again (worst 154 nA). Before the
  gate bleed XNB it latched on at 47-81 mA for microseconds.
- Glitch (0.3 V, 5 ns bump): 0.32 mA peak, capacitive; the gate never reaches 0.6 V.
  B's capacitance to VSS: 44-62 fF extracted; 100 fF more still keeps the 1 us row.

## Prerequisites
| needs | minimum, and why | on the machine image (`chip`) | `make setup` |
|---|---|---|---|
| ngspice | 45: the spec's figures were measured with it | 45, `/usr/local/bin` | checks; Debian has only 44.2 |
| Magic | 8.3.411: the kit's `sky130A.tech` requires it | 8.3.629, `/usr/local/bin` | checks; no registry has it |
| netgen | 1.5.300: LVS is judged from its `report.json`, fixed as late as 1.5.255 (netgen issue #78); tried with 1.5.321 only | 1.5.321, `/usr/local/bin` | checks; Debian's `netgen-lvs` is 1.5.133, under another name |
| OpenVAF | any OpenVAF-reloaded; it prints no version number: the check is that it runs and names itself. It compiles the behavioural view's model (`cells/rclamp/veriloga`) | OpenVAF-reloaded (`openvaf --version`: `OpenVAF-reloaded unknown`), `/usr/local/bin` | checks; no registry has it (PyPI's `openvaf-py` is its interpreter's Python bindings, not the compiler) |
| tclsh + tcllib | 8.6; json, fileutil, math::statistics, tcltest | 8.6.16, tcllib 2.0 | installs `tcl`, `tcllib` from Debian if missing |
| KLayout (the program) | 0.28: the kit's own KLayout DRC and LVS decks, run by the layout checks' twins | 0.30.8, `/usr/local/bin` | checks |
| KLayout's Python module | any (0.30 here) | in `$PYTHON_EXE` (0.30.12) | checks `$PYTHON_EXE` (refused without it); unset, and `python3` without it: `pip install klayout` into `build/venv`, never the system Python (PEP 668) |
| sky130A kit | `$PDK_ROOT/$PDK`, `PDK=sky130A` | `/opt/pdk/sky130A` | checks; no registry has it |

`make setup` (`scripts/setup.sh`; both commands below run it first) prints one line per
tool: version and path. For each thing missing that no registry serves it prints one line,
what and where it is expected, and exits 1; a missing kit is `nokit: ...`, and so is every
usrail command without one. Nothing is done when all is present; `USRAIL_SETUP_DRY=1`
shows what it would install. usrail runs KLayout with `$PYTHON_EXE`, else `build/venv`,
else `python3`.

## The two commands
```
make signoff      # the three clamp variants signed off at every corner, then the
                  # comparison page and the check (1,672 s on 8 cores, commit 008f6be)
make test         # the tests, the variants' sign-off among them; last line "N passed, N failed"
```
`make signoff` runs `bin/usrail signoff CELL` for rclamp_mim, rclamp_mos and rclamp_mom,
then `bin/usrail datasheet rclamp` (writes `cells/rclamp/doc/datasheet.md`) and
`bin/usrail check`. `make test` runs the three sign-offs side by side on CI's short corner
set (`cornerset ci`: each row's worst corner and every extraction style but lrlc) with 8
mismatch runs; `USRAIL_SIGNOFF=full make test` runs them at every corner. CI (`bash
.ci/run`) runs `make test`, then prints `bin/usrail check --corners ci` (the corners that
ran): the tables and the UNMET list; 832 s on 8 cores on a fresh clone of commit
4586323 with an empty HOME (624 tests; the issue-10 figure was 671 s: issue 11 added the
behavioural view's runs, its tests and twins). `make signoff` does not recalibrate the
behavioural view: its parameter files are committed, and `check` fails them, with the
reason, when the transistor view has moved since (`bin/usrail calibrate rclamp`, 80 min).

## The tests
`tests/all.tcl` runs every `tests/*.test` (`USRAIL_TESTS="spec report"` picks some):
- unit tests that need no sign-off: the spec, its datasheets, milestones and refusals
  (`spec`), the check and its stale figures (`report`), the calculated rows at their
  edges (`calc`), every gate at its edge, one count or 1 % each side (`edges`; the table
  in `tests/cases/EDGES.md`), the decks the tool writes held against the spec field by
  field, every variant (`decks`), tool outputs (`parsers`), the fault catchers on real
  Magic and netgen runs (`faults`), the ring check (`guardring`), the MOM's estimates by
  hand (`momcap`), cells, variants and the netlist's directives (`corner`), the command
  line, the set-up, interrupts and unwritable folders (`cli`, `setup`, `runs`); the
  behavioural view's parameter files, drift and records (`beh`), the calibration's
  reading and fitting on synthetic data (`calibrate`; `decks` holds its sweeps against
  the spec, `edges` the behavioural lines at their edges);
- the sign-off of the three variants (`signoff`), the comparison page generated from it,
  the stale cases run on scratch copies, then an independent twin of every figure of
  every variant (`xcheck`: a second bench or tool, formulated differently, at one corner;
  `xcheck_layout`: KLayout's own decks against Magic and netgen);
- after the sign-off, `xcorner` (issue 11): the behavioural view at ss85 with ff85's
  parameters must fail the match that ss85's own pass; a planted netlist edit
  (`tests/cases/beh/netlist_edit.sed`, XN3's length, on a scratch copy) must make the
  behavioural lines and both matches FAIL with the drift reason while the unedited copy
  passes; the behavioural ESD, power-up and on-time figures must move under 0.5 % when the
  transient's maximum step halves;
- `mutate`: `tests/mutate` applies each break of `tests/cases/mutate/breaks.txt` (a `<=`
  made `<`, every corner at 27 C, `min` for `max`, the exit status ignored, ...) to a
  scratch copy and runs the test files the break names: each must fail there, and pass on
  an unbroken copy.

## usrail
```
bin/usrail sim CELL [--view schematic|extracted|behavioural] [--corners LIST] [--mc-runs N] [--jobs N]
bin/usrail layout CELL [--fault NAME]    a fault goes to build/CELL/faults/NAME/layout
bin/usrail drc|lvs|guardring CELL [--fault NAME]
bin/usrail pex CELL [--corners LIST]     one RC extraction per extraction style in use
bin/usrail wire CELL                     wiring resistance of the cell's `wire` figures
bin/usrail momcap CELL                   the drawn MOM: the paper's estimates, its extraction
bin/usrail faults CELL                   build every planted fault; each must break its own check
bin/usrail sweep CELL PARAM V1,V2,... [--corners LIST] [--layout yes|no] [--jobs N]
bin/usrail check [CELL] [--corners LIST]
bin/usrail signoff CELL [--corners LIST] [--mc-runs N] [--jobs N]
bin/usrail datasheet FOLDER [--out FILE] the detector variants of a folder compared
bin/usrail calibrate FOLDER|CELL [--corners LIST] [--jobs N]
                                         the behavioural view's parameters per cell and corner,
                                         fitted from transistor sweeps of the extracted netlist
```
A CELL is a cell, not a folder: `rclamp_mim`, `rclamp_mos`, `rclamp_mom`, `sram8t`.
`--corners` takes corner names and corner-set names (`all`, `ss`, `ci`) from the spec,
comma separated; by default each row runs at its own corners. `--mc-runs` sets the
mismatch runs (the spec's `montecarlo runs`, 40; 0 skips them). `check --corners` judges
only those corners (a sign-off run on a short set; `signoff --corners` ends with it) and
says so; a released spec is checked at every corner. `datasheet` refuses a page that
lacks a fresh figure, naming it.

Each run has its own folder: `build/CELL/<step>/...`,
`build/CELL/sim/<view>/<bench run>/<corner>/`, `build/CELL/mc/<view>/<bench run>/<corner>/partN/`,
`build/CELL/pex/<extraction style>/`, `build/CELL/momcap/`, `build/CELL/sweep/PARAM=VALUE/`. A simulation folder
holds the composed corner (`corner.lib`: the kit's FET section with the corner's R/C files
swapped in), the netlist with the corner's resistor temperature factor applied
(`dut.spice`), the bench filled in from the spec (`bench.spice`), the tool's output
(`run.out`) and its figures (`result.tcl`). ngspice runs one thread each, with KLU,
`--jobs` of them at once (default: the core count); Monte Carlo runs 5 to a process, part
i seeded with the spec's seed + i, so reruns repeat bit for bit and a short set's runs are
the first runs of a long one. One exception, found in issue 10 and not yet mended: Magic's
RC extraction (`extresist`) of the same GDS comes out with other node numbers and element
order from one run to the next (also with address randomisation off), and the extracted
view's figures move with it by up to about 0.1 % (the MIM cell's on-time at ss 85 C:
1093.7 and 1095.0 ns in two sign-offs). Nothing is trusted from an exit code: ngspice outputs are
parsed for errors and failed `.meas`, a missing figure or a missing Monte Carlo run is a
failure, netgen's report and JSON decide LVS, Magic prints the DRC count and the DRC
style it ran (anything but drc(full) is refused: Magic keeps its old style when asked for
an unknown one). ngspice's "gmin/source stepping failed" warnings are not failures when
the analysis goes on to give its figures; a failed operating point or analysis is. Every
transient is bounded by a count, `stop after max_steps` accepted timepoints (the spec's
condition, 20,000: 13x the longest bench's 1,511); a run stopped there gave no figure.

Every figure knows where it came from. Each `result.tcl` line records fingerprints of
what its run read: the cell parameters, the netlist (schematic or RC extraction), the
layout sources and the GDS, the bench as rendered from the spec, the corner's definition
and model text, a Monte Carlo part's seed, and the versions of the tools that ran
(`lib/usrail/inputs.tcl`). `check` recomputes each from the sources as they are now; a
figure whose inputs moved is never judged: its line is UNMET with `stale: WHAT changed`.
So a resized clamp leaves every old corner stale until it is rerun, and a GDS edited by
hand makes DRC, LVS, the ring, the area and the extracted figures stale. `layout --fault
NAME` builds in the fault's own folder and never touches the good layout.

Ctrl-C (or TERM, HUP) ends usrail and every ngspice, Magic, netgen and KLayout run it
started: `bin/usrail` runs the Tcl tool in a process group of its own and ends the group.
A build folder that cannot be written is a one-line reason. The tests write only under
the build folder (a test that touches the repository fails the suite), and the runner
prints its tally line even when it cannot start.

Planted faults (`fault NAME CATCHER` in `cells/CELL/cell.tcl`) are built by the cell's own
layout script with a switch, each in `build/CELL/faults/NAME/`. A fault counts as caught
only for its own reason: DRC must name the cut rule at the place the script marked; LVS
must match the topology with property errors on the named device alone; the ring check
must fail; a simulated row must fail on a measured figure of the RC-extracted fault at
the row's corners; a row of the drawn MOM (measured by `momcap` or calculated from such
rows) must fail on the fault's MOM figures. A crash or a missing figure reads "not
caught", with the reason.

Two measured speed-ups, worth knowing before reading the toolchain notes: loading the kit
by `.lib sky130.lib.spice SECTION` costs about 4 s a run here, while the same section's
text included directly (what usrail writes as `corner.lib`) loads in 0.2 s with
identical figures; and KLU solves the extracted clamp (3,500 R, 1,900 C, 430 MOS) about
13x faster than ngspice's default solver, again with identical figures.

A step exits non-zero with a one-line reason when DRC finds an error, LVS of the GDS read
back does not match uniquely with sizes (property errors count) or has lost a port, a
bench crashes or loses a figure, the extracted netlist does not simulate, the guard-ring
check fails, or a planted fault is not caught. Unknown cells, corners, views, parameters
and options are one-line errors too, and so is a spec that would mislead: a corner, row,
corner set or condition declared twice, an unknown key, a row whose cell has no folder, a
bench that does not exist or does not make the row's measurement, a row condition the
spec does not define.

## The clamp's behavioural view, in your own ngspice deck
The model is `cells/rclamp/veriloga/rclamp.va` (module `rclamp_beh`, one model for the
three cells); each cell and corner has its parameters in
`cells/rclamp/veriloga/params/CELL/CORNER.spice`, which defines the `.model` card and a
subcircuit with the transistor view's name and ports, so it drops in where the
transistor netlist was:

```
openvaf --target_cpu generic cells/rclamp/veriloga/rclamp.va -o rclamp.osdi
```
```
* the SRAM domain's rail clamp, behavioural, at ss 85 C
.include /path/to/usrail/cells/rclamp/veriloga/params/rclamp_mim/ss85.spice
.temp 85
Xclamp vdd_sram vss rclamp_mim
...
.control
pre_osdi /path/to/rclamp.osdi
tran ...
.endc
```
(or a line `osdi /path/to/rclamp.osdi` in the run folder's `.spiceinit`, as usrail
writes it). Load the file of the corner your deck simulates: the corner names are the
spec's (`spec/usrail.spec`: ss85 is the kit's FET section ss, R/C set ll, 85 C; ffm40 is
ff, hh, -40 C; ...), and set `.temp` to that corner's temperature: the dynamic parameters
hold at that corner only, and the leakage moves with `.temp` by the file's `tcleak` (fitted
between the FET section's calibrated temperatures). Ports VDD and VSS; the model has no
mismatch, its I-V is fitted from 0 to 3.0 V (not the impact-ionisation runaway above
3.8 V), and its figures against the extracted view are in `cells/rclamp/README.md`, "The
behavioural view". `check` fails a parameter file fitted on a transistor view that has
since changed: rerun `bin/usrail calibrate rclamp` (80 min on 8 cores for the three cells at 15
corners: 360 transistor sweeps of the extracted netlists, then the fits).

Speed-up on the ESD bench, one run of each view at tt27 (MIM cell, the sign-off's run
folders, idle 8-core machine): extracted netlist 21.2 s of CPU, behavioural 0.17 s: 124
times faster (the behavioural run's time is mostly ngspice loading the kit's model text,
which every bench's set-up includes).

## Where the time goes
`usrail signoff` ends with a profile (also `build/CELL/profile.txt`): per step the tool
runs it started, the ngspice model loads among them (one per process, one more per
`reset` of a Monte Carlo loop), the CPU those runs used (the kernel's account of
finished children) and the wall time. The full sign-off of rclamp_mom (the others within
7 %), 8 jobs at a time, from `make signoff` on a fresh clone:

```
step           runs  model loads  CPU s   wall s  CPU/wall
layout         1     0            1.1     1.1     0.99
drc            1     0            0.9     0.9     0.99
lvs            2     0            14.4    14.4    1.0
guardring      1     0            1.0     1.0     1.0
momcap         1     0            0.7     0.8     0.97
sim schematic  200   328          224.3   41.2    5.44
pex            3     0            3.2     1.2     2.75
wire           2     2            0.1     0.2     0.25
sim extracted  185   313          2624.4  339.2   7.74
faults         41    18           78.8    37.6    2.09
total          437   661          2949.0  437.7   6.74
```
The three full sign-offs one after the other, 8 jobs each (`make signoff`, issue 10):
8,970 s of CPU, 1,318 s of wall (414, 466 and 438 s); on commit 008f6be (issue 11, the
behavioural step added: 48-49 runs, 13 s of CPU, 2 s of wall per cell) 11,340 s of CPU
and 1,672 s of wall (550, 573 and 542 s).
The extracted view's transients are the sign-off: 89 % of its CPU (the margin rows of
issue 9 doubled the runs: 185 per view). A model load costs
0.2 s on the schematic (the kit's section text is included directly, see above) and
1.6 s on the extracted netlist (netlist reading and subcircuit expansion), against runs of
0.3 s and 12-24 s: the extracted transient is spent in the simulator itself (ngspice's
`rusage` on the on-time bench: 5,190 equations, 1,414 iterations, 5.5 s of matrix
factoring and 3.1 s of device loading out of 11.7 s). Composing the benches of a corner
into one deck was measured, not built: the two ESD runs of ss85 in one deck, the rail
capacitance changed by `alter`, gave the same figures (2.694258 and 2.682307 V) in 73.2 s
of CPU against 75.2 s as two processes, a 2.7 % saving; over the sign-off, one process
per corner would save about 33 extracted loads, 2 % of its CPU, and would serialise each
corner's benches (and, for Monte Carlo in one process per corner, 40 runs of 9-10 s each:
over 6 minutes of wall time on one core). The runs start longest first (Monte Carlo parts,
then transients, then operating points), so the cores stay busy to the end.

Bounds are counts: every transient stops after `max_steps` accepted timepoints and is then
reported as unfinished; the ESD bench's runaway guard stops at 3.9 V and reports a lower
bound; ngspice's own iteration limits (100 per operating point, 10 per time point, then
its gmin and source stepping) end a non-converging operating point, which is reported as
failed. Magic, netgen and KLayout runs have no count bound of their own.

## Reading the check table
One table per cell; one line per row and view; the 15 corners run left to right:

```
row           view          limit     brief     ttm40  tt27  ...  sf85   ...  worst        margin  status
leak_standby  extracted     <=500 nA  <=500 nA  0.0023   0.1916 ...  14.11  ...  14.11 @sf85  +97.2%  PASS
leak_standby  extracted mm  <=500 nA  <=500 nA  -        -      ...  14.35  ...  14.35 @sf85  +97.1%  PASS
```
- `limit` is the limit in force, `brief` the user's figure (they differ only with a written
  reason, by 2x at most, fixed at milestone 1: `spec/milestone1.limits`; a row added later
  is fixed at the milestone that added it, `spec/milestone2.limits`, and no recorded limit
  moves).
- A row is a row of one cell: the datasheet's rows bind every variant of its folder, each
  judged on its own figures, in its own table.
- A calculated row (`bench calc` in the datasheet) has no run of its own: its figures are
  derived when `check` runs, from the other rows' lines of the same cell
  (`lib/usrail/calc.tcl`): `pex_meets` is 1 when every binding line of the extracted view
  passes; `beh_match_*` and the MOM's `*_err` rows are |A - B| / |B| in %, corner by
  corner. A stale input makes it stale too.
- Figures are in the row's unit. `*` marks a lower bound: the run hit its runaway guard
  (the ESD bench stops at 3.9 V rather than hang in impact-ionisation runaway).
- A `VIEW mm` line holds the row's mismatch runs: the worst run per corner. It passes only
  if that run passes; below the table, `mismatch ...` lines give mean, sigma and the worst
  run's number.
- `margin` is the distance of the worst figure from the limit, as a fraction of the limit.
- `status`: PASS, FAIL, UNMET (nothing measures it yet, or its figures are stale); stretch
  rows print in lower case and gate nothing (`measured` where they set no limit). A corner
  whose only figure is stale prints `stale`.
- A `behavioural` line is judged like the transistor views (it has no mismatch line: the
  model has none). Its parameter files carry the fingerprint of the transistor view they
  were fitted on; when the netlist, the layout sources, the cell's parameters, the corner
  or the model source have moved since `usrail calibrate`, the line and every `beh_match_*`
  row that reads it FAIL (not UNMET) with one reason, "behavioural parameters of CORNERS
  were fitted on another transistor view ...: rerun 'usrail calibrate rclamp'".
- `UNMET (N):` lists every binding row that is not PASS, across all cells: the one list of
  what is still owed. Until `released yes` is set in the spec, it does not fail `check`;
  after that any binding miss makes `check` exit 1.
- `check --corners ci` (CI's) prints only those corners and judges the rows there; its
  first line says so.

## Layout of the repository
```
bin/usrail               entry point
lib/usrail/*.tcl         the tool, one file per job (spec, calc, corner, cell, jobs, ngspice,
                         magic, netgen, guardring, wire, momcap, report, faults, flow,
                         datasheet); guardring.py is the KLayout ring check (wiring followed
                         to the VSS label, LU.2 distance), ktwin.py the layout twins
lib/layout/              layout primitives (rects, via arrays, stacks, straps, rings, area
                         ports, the MOM finger cap) and the named sky130 rule table, for
                         every cell's Magic script
spec/usrail.spec         the specification table: corners and their R/C and extraction
                         pairing, bench conditions, Monte Carlo, milestones, and the
                         datasheets it includes
spec/signoff.spec        the sign-off rows every drawn cell has (DRC, LVS, pex_meets, faults)
spec/milestone*.limits   the limits fixed at each milestone
cells/<folder>/cell.tcl  cell parameters, variants, planted faults, wiring figures
cells/<folder>/datasheet.spec  the folder's rows, every brief row of its cells
cells/<folder>/netlist/  transistor netlist template (also the LVS schematic); `*@`
                         directives choose a variant's parts (lib/usrail/cell.tcl)
cells/<folder>/layout/   Magic Tcl layout script (floorplan and drawing)
cells/<folder>/veriloga/ the behavioural view: the Verilog-A model (<folder>.va), and
                         params/CELL/CORNER.spice, its fitted parameters per cell and
                         corner with the drop-in subcircuit (written by `usrail calibrate`)
cells/<folder>/bench/calibrate/  the calibration's transistor sweeps (cal_*.spice)
cells/<folder>/bench/    ngspice bench templates; "* usrail measures: NAME" lists what each
                         measures, @NAME@ are the spec's conditions, @cell@ the cell's name
cells/<folder>/doc/      hand analysis, design notes, the generated comparison page
tests/                   tcltest suites; inputs in tests/cases/ (small Magic layouts, netlists,
                         specs and cells, recorded tool outputs; guardring/make_cases.py
                         draws the ring cases)
```
GDS, extraction output and waveforms are rebuilt, never committed.
