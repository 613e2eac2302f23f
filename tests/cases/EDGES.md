# Every gate at its edge

| gate kind | just past: must fail | just inside (or at): must pass |
|---|---|---|
| `<=` row | `edges-rows-past` (500.5 nA on <= 500), `report-edge-le-past` | `edges-rows-inside` (499.5 and 500 nA), `edges-rows-at`, `report-edge-le-inside`, `report-edge-le-at` |
| `>=` row | `edges-rows-past` (299.7 ns on >= 300), `report-edge-ge-past` | `edges-rows-inside` (300.3 and 300 ns), `edges-rows-at`, `report-edge-ge-inside` |
| `==` row, count | `edges-rows-past` (drc_clean 1 on == 0), `report-edge-eq-past` | `edges-rows-inside` (0), `report-edge-eq-inside` |
| `==` row, bool | `edges-rows-past` (lvs_match 0 on == 1), `report-edge-eq1-past` | `edges-rows-inside` (1) |
| missing figure | `edges-missing-corner` (one corner absent: FAIL), `edges-missing-view` (a whole view absent: UNMET), `report-edge-missing`, `report-missing-1` | `edges-rows-inside` (every corner and view present) |
| DRC count | `edges-drc-past` (m1width013: exactly 1 error) | `edges-drc-inside` (m1width014: 0 errors) |
| LVS, devices | `edges-lvs-missing` (one device short), `edges-lvs-extra` (one device more) | `edges-lvs-match` |
| LVS, W tolerance | `edges-lvs-w-past` (XMD 98.99 of 100 um) | `edges-lvs-w-inside` (99.01 of 100 um) |
| ring check (LU.2) | `edges-ring-past` (lu_licon: 15.1 um), `guardring-lu-licon` | `edges-ring-inside` (lu_inside: 14.9 um), `guardring-lu-inside` |
| factor-2 rule | `spec-bad-limit_factor2_01` (<= 2.01x), `spec-bad-limit_half_past` (>= 2.013x), `edges-factor2-limit_tight_past` (<= 2.02x tighter), `edges-factor2-limit_double_past` (>= 2.02x tighter) | `spec-factor2-1` (<= 2.0x), `spec-factor2-half` (>= 2.0x), `edges-factor2-tight-le`, `edges-factor2-tight-ge` |
| catcher: DRC | `edges-catch-drc-past` (met1 gap 0.135 um) | `edges-catch-drc-inside` (0.14 um), `faults-drc-2` |
| catcher: LVS | `edges-catch-lvs-past` (XMD 1.01 % narrow) | `edges-catch-lvs-inside` (0.99 %), `faults-lvs-2` (0.5 %) |
| catcher: ring | `edges-catch-ring-past` (lu_licon) | `edges-catch-ring-inside` (lu_inside), `guardring-catcher-1` |
| catcher: sim row `<=` | `edges-catch-sim-le-past` (3.6036 V), `faults-sim-2` (3.601 V) | `edges-catch-sim-le-inside` (3.5964 V, 3.6 V), `faults-sim-2` (3.599 V) |
| catcher: sim row `>=` | `edges-catch-sim-ge-past` (299.7 ns), `faults-sim-4` (299.5 ns) | `edges-catch-sim-ge-inside` (300.3 ns, 300 ns), `faults-sim-4` (300.5 ns) |
| calculated `<=` (rel_diff, beh_match_*, mom_c_design_err) | `calc-rel-diff-edge-past` (10.01 %), `calc-rel-diff-param` (2.21 pF: 10.5 % off 2 pF) | `calc-rel-diff-edge-inside` (9.99 %), `calc-rel-diff-edge-at` (10 %), `calc-rel-diff-param` (2.19 pF) |
| calculated, missing figure | `calc-rel-diff-missing` (a corner of B absent in A: FAIL), `calc-rel-diff-none` (no A at all: UNMET) | `calc-rel-diff-1` |
| calculated `==` (all_pass, pex_meets) | `calc-all-pass-2` (one mismatch line fails: 0), `calc-all-pass-3` (nothing measured: no figure) | `calc-all-pass-1`, `report-pex-2` |
| catcher: the MOM's gate | `edges-catch-mom-past` (C(VX,VSS) 10.1 % over and under 2 pF) | `edges-catch-mom-inside` (9.9 % either way, exactly 10 %) |
| behavioural line of a binding `<=` / `>=` row (leak_standby, rail_peak_v, powerup_peak_i, on_time_ss) | `edges-beh-rows-past` (500.5 nA on <= 500, 299.7 ns on >= 300, one corner each) | `edges-beh-rows-inside` (499.5 and 500 nA, 300.3 and 300 ns) |
| behavioural line, missing figure | `edges-beh-missing` (one corner absent: the line and the match FAIL; the whole view absent: both UNMET) | `edges-beh-rows-inside` |
| beh_match_* (rel_diff <= 10 %), one corner | `calc-rel-diff-edge-past` (10.01 %) | `calc-rel-diff-edge-inside` (9.99 %), `calc-rel-diff-edge-at` (10 %) |
| beh_match_*, one corner of fifteen, the behavioural figure above or below | `edges-beh-match-one-past` (10.01 % at ss85, 5 % at the rest: FAIL naming ss85) | `edges-beh-match-one-inside` (9.99 % and 10 % at ss85) |
| beh_match_*, drifted calibration | `beh-check-1`, `beh-check-2` (parameters fitted on another transistor view: FAIL with the reason), `calc-rel-diff-drift` | `beh-drift-1`, `beh-check-1` (the undrifted variant passes) |
| beh_match_*, parameters of another corner | `xcorner-swap-fails` (ff85's model at ss85: leakage 113 % off) | `xcorner-own-passes` (ss85's own) |

Tests named `edges-*` are in `tests/edges.test`, `report-*` in `tests/report.test`, `spec-*`
in `tests/spec.test`, `faults-*` in `tests/faults.test`, `guardring-*` in
`tests/guardring.test`, `calc-*` in `tests/calc.test`, `beh-*` in `tests/beh.test`,
`xcorner-*` in `tests/xcorner.test` (after the sign-off: it reads its extracted figures).
Run the unit ones with
`USRAIL_TESTS="edges report spec faults guardring calc beh" tclsh tests/all.tcl`.

## What "just" means for each gate

- Rows (`<=`, `>=`): within 0.1 % of the limit on either side, and exactly at it. The
  figures are committed files (`tests/cases/report/edges_*.tcl`, SI units) judged by
  `usrail::report::judge_cell` with `tests/cases/spec/edges.spec`.
- `==` rows, DRC count, LVS devices: one count away.
- LVS W: the kit's netgen setup gives MOS W a tolerance of 0.01. Measured with these
  netlists: a total W of 99.01 um against 100 passes, 99.00 fails; 101.00 passes,
  101.01 fails (netgen compares the difference with the mean of the two). The cases are
  0.99 % and 1.01 % narrow.
- DRC spacing (the DRC catcher): a layout cannot step finer than the 5 nm grid, so just
  past met1.2's 0.14 um is 0.135 um, one grid unit (`tests/cases/magic/layouts/README`).
- Ring check: n-diffusion 14.9 and 15.1 um from the ring's nearest licon, 0.67 % either
  side of LU.2's 15 um; the tests also assert the distance the check reports is within
  1 % of the limit.
- Factor-2 rule: the limit at exactly 2x the brief (either way) loads; at 2.01x to 2.02x
  it is refused.
- The behavioural view's lines: as the rows (0.1 % either side, and at the limit), judged
  by the same `usrail::report::judge_cell`; its matches at 0.01 percentage point either side
  of 10 % and at it, the behavioural figure 10.01 % above and below the extracted one at
  one corner of fifteen (`tests/cases/spec/edges_beh.spec`, figures made in the test).

## Found on the way

A figure exactly at its limit failed when the row's unit was not the SI unit: 3e-7 s
divided into ns is 299.99999999999994, which fails `>= 300 ns` (and 1.7e-6 A in uA is
1.7000000000000002, which fails `<= 1.7 uA`). `usrail::report::in_unit` now rounds the
quotient to 12 significant digits (ngspice prints 6); `edges-rows-at`,
`edges-rows-inside` and `edges-catch-sim-ge-inside` fail without it.

Magic counts a lone 0.13 um metal1 bar as 1 error but `drc listall why` names nothing
for it: the error strip lies outside the cell's bounding box. The count gate is right;
the fault catcher, which reads the error boxes, would see no box there.
