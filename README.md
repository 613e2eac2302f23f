# usrail

A power-rail clamp and an SRAM for a 1.2 V SRAM power domain on SKY130 (sky130A), and
`usrail`, the Tcl tool that signs them off: transistor benches over corners, a Magic Tcl
layout, full-deck DRC, LVS with sizes, a guard-ring rule check, RC extraction, the same
benches on the extracted netlist, planted faults that each check must catch, and a check
of every figure against the specification table (`spec/usrail.spec`).

Cells (one folder each, one sub-folder per view):

| cell | what | state |
|---|---|---|
| `cells/rclamp` | RC-triggered rail clamp: 100 kOhm xhigh_po + 2 pF MIM detector, three-inverter chain, nfet_01v8 discharge device in a p-tap guard ring | small form (discharge W = 100 um) through every sign-off step; see `cells/rclamp/README.md` |
| sram8t | 8x8 8T SRAM | specification rows only (UNMET) |

## Prerequisites
ngspice 45, Magic 8.3, netgen 1.5, KLayout's Python module, tclsh 8.6 with tcllib, and the
sky130A kit at `$PDK_ROOT/$PDK` (`PDK=sky130A`). `make setup` installs any missing tool by
name from Debian (`ngspice magic netgen-lvs tcl tcllib`) and the klayout module from PyPI;
both commands below run it first. Without the kit every command stops with `nokit: ...`.

## The two commands
```
make signoff      # sign-off of rclamp: bin/usrail signoff rclamp (about 1 min on 8 cores)
make test         # the tests, the sign-off among them; last line "N passed, N failed"
```
CI (`bash .ci/run`) runs `make test`, then prints `bin/usrail check`: the table and the
UNMET list.

## usrail
```
bin/usrail sim CELL [--view schematic|extracted] [--corners tt27,ss85] [--jobs N]
bin/usrail layout|drc|lvs|guardring|pex|faults CELL
bin/usrail check [CELL]
bin/usrail signoff CELL [--jobs N]
```
Each run has its own folder, `build/CELL/<step>/...` and
`build/CELL/sim/<view>/<bench>/<corner>/`, with the generated deck or script, the tool's
output (`run.out`) and the figures it produced (`result.tcl`). ngspice runs one thread each,
`--jobs` of them at once (default: the core count). Nothing is trusted from an exit code:
ngspice outputs are parsed for errors and failed `.meas`, a missing figure is a failure,
netgen's report and JSON decide LVS, Magic prints the DRC count.

A step exits non-zero with a one-line reason when DRC finds an error, LVS does not match
uniquely with sizes (property errors count), a bench crashes or loses a figure, the
extracted netlist does not simulate, the guard-ring check fails, or a planted fault is not
caught. Unknown cells, corners, views and options, and malformed spec rows, are one-line
errors too.

## Reading the check table
One table per cell; one line per row and view; the corners run left to right:

```
row           view       limit     brief     tt27    ff85    ss85    ssm40   worst         margin  status
leak_standby  schematic  <=500 nA  <=500 nA  0.0273  0.9943  0.4582  0.0049  0.9943 @ff85  +99.8%  PASS
```
- `limit` is the limit in force, `brief` the user's figure (they differ only with a written
  reason, by 2x at most, changed once at the first milestone).
- Figures are in the row's unit. `*` marks a lower bound: the run hit its runaway guard
  (the ESD bench stops at 4.5 V rather than hang in impact-ionisation runaway).
- `margin` is the distance of the worst figure from the limit, as a fraction of the limit.
- `status`: PASS, FAIL, UNMET (nothing measures it yet); stretch rows print in lower case
  and gate nothing.
- `UNMET (N):` lists every binding row that is not PASS, across all cells: the one list of
  what is still owed. Until `released yes` is set in the spec, it does not fail `check`;
  after that any binding miss makes `check` exit 1.

## Layout of the repository
```
bin/usrail               entry point
lib/usrail/*.tcl         the tool, one file per job (spec, cell, jobs, ngspice, magic,
                         netgen, guardring, report, flow); guardring.py is the KLayout check
spec/usrail.spec         the specification table, every row of the brief
cells/<cell>/cell.tcl    cell parameters and planted faults
cells/<cell>/netlist/    transistor netlist (also the LVS schematic)
cells/<cell>/layout/     Magic Tcl layout script
cells/<cell>/bench/      ngspice benches; "* usrail feeds: ROW" names the rows each feeds
tests/                   tcltest suites; inputs in tests/cases/
```
GDS, extraction output and waveforms are rebuilt, never committed.
