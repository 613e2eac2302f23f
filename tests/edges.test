# Every gate at its edge (issue 7, part 2): for each kind of gate a committed case just
# past the limit, which must fail, and one just inside, which must pass -- "just" being
# within 1 % of the limit, one count, or one 5 nm grid unit where a layout cannot do
# finer. Each case goes through the code that gates in the tool (report::judge_cell,
# flow::layout_check, netgen::lvs, guardring::check, spec::load, the faults verdicts).
# tests/cases/EDGES.md lists, per gate, the failing and the passing case.

usrail::kit::paths

proc edge_dir {name} {
    return [usrail::fresh_dir [file join [tcltest::temporaryDirectory] edges $name]]
}

# ---- spec rows <=, >=, == and missing figures: usrail::report::judge_cell on a committed
# figure file (tests/cases/report/edges_*.tcl) collected from a scratch build, with the
# table tests/cases/spec/edges.spec.
proc edge_judged {figfile} {
    with_build [scratch edges report_root] {
        file mkdir [usrail::build_dir demo sim]
        file copy [case report $figfile] [usrail::build_dir demo sim result.tcl]
        set spec [usrail::spec::load [case spec edges.spec]]
        set judged [usrail::report::judge_cell $spec demo [usrail::report::collect demo]]
    }
    return $judged
}

proc edge_lines {judged} {
    set out {}
    dict for {key j} $judged { lappend out $key [dict get $j status] }
    return $out
}

test edges-rows-inside {<= 500 nA at 499.5 and 500, >= 300 ns at 300.3 and 300, == 0 at 0, == 1 at 1: every line passes} -body {
    edge_lines [edge_judged edges_pass.tcl]
} -result {{leak schematic} PASS {leak extracted} PASS {ontime schematic} PASS {ontime extracted} PASS {drc_clean -} PASS {lvs_match -} PASS}

test edges-rows-past {500.5 nA on a <= 500 row, 299.7 ns on a >= 300 row, 1 on == 0 (count), 0 on == 1 (bool): each fails, the passing lines stay} -body {
    edge_lines [edge_judged edges_fail.tcl]
} -result {{leak schematic} FAIL {leak extracted} PASS {ontime schematic} FAIL {ontime extracted} PASS {drc_clean -} FAIL {lvs_match -} FAIL}

test edges-rows-past-why {each failing line names its worst figure and where} -body {
    set j [edge_judged edges_fail.tcl]
    lmap key {{leak schematic} {ontime schematic}} { dict get $j $key why }
} -result {{worst 500.5 nA at ss85/schematic misses <=500 nA} {worst 299.7 ns at ss85/schematic misses >=300 ns}}

# A figure exactly at the limit passes, on either side: 3e-7 s is 300 ns, not a hair
# under it once divided into the row's unit.
test edges-rows-at {a figure exactly at a >= or <= limit, stored in SI units, passes} -body {
    set out {}
    foreach {limit unit value} {{>= 300} ns 3e-7  {<= 1.7} uA 1.7e-6  {<= 510} nA 5.1e-7  {>= 1.1} nA 1.1e-9} {
        set row [dict create kind binding limit $limit unit $unit]
        lappend out [dict get [usrail::report::judge $row [list [usrail::figure r $value corner c1]] {c1}] status]
    }
    set out
} -result {PASS PASS PASS PASS}

test edges-missing-corner {one corner's figure absent: the line fails, naming the corner} -body {
    set j [dict get [edge_judged edges_gap.tcl] {leak extracted}]
    list [dict get $j status] [dict get $j why]
} -result {FAIL {no figure at ss85}}

test edges-missing-view {a whole view absent, or a check's figure absent: UNMET, never a pass} -body {
    set j [edge_judged edges_gap.tcl]
    list [dict get $j {ontime extracted} status] [dict get $j {ontime extracted} why] \
        [dict get $j {drc_clean -} status] [dict get $j {ontime schematic} status]
} -result {UNMET {not measured yet} UNMET PASS}

# ---- the DRC count gate: usrail::flow::layout_check drc, as `usrail drc` runs it, on
# metal1 bars one count apart (tests/cases/magic/layouts/README).
proc drc_gate {cell} {
    set v [usrail::flow::layout_check [dict create name $cell ports {}] drc [case magic layouts] [edge_dir drc_$cell]]
    return [list [dict get $v pass] [dict get $v figure] [dict get $v line]]
}

test edges-drc-past {a 0.13 um metal1 bar: exactly one DRC error, the gate fails} -body {
    drc_gate m1width013
} -result {0 1 {DRC of m1width013: 1 errors, e.g. Metal1 width < 0.14 (met1.1)}}

test edges-drc-inside {the bar at 0.14 um: zero errors, the gate passes} -body {
    drc_gate m1width014
} -result {1 0 {DRC of m1width014: 0 errors (drc(full), flattened)}}

# ---- LVS: usrail::netgen::lvs and its `match`, which is layout_check lvs's pass, on
# netlists one device or just past netgen's W tolerance away from the schematic. The
# kit's netgen setup compares MOS W within 0.01 (sky130A_setup.tcl: tolerance {w 0.01});
# measured here: 99.01 of 100 um passes, 99.00 fails.
proc lvs_gate {name} {
    set v [usrail::netgen::lvs rclamp [case netgen lvs layout_$name.spice] \
        [case netgen lvs schematic.spice] [edge_dir lvs_$name]]
    return [list [dict get $v match] [dict get $v topology] [dict get $v property_errors]]
}

test edges-lvs-match {the same circuit: match} -body {
    lvs_gate good
} -result {1 1 0}

test edges-lvs-missing {one device short (XN3 not drawn): no match} -body {
    lvs_gate missing
} -result {0 0 0}

test edges-lvs-extra {one device more: no match} -body {
    lvs_gate extra
} -result {0 0 0}

test edges-lvs-w-past {XMD at 98.99 of 100 um, 1.01 % narrow: a property error, no match} -body {
    lvs_gate w1p01
} -result {0 1 1}

test edges-lvs-w-inside {XMD at 99.01 of 100 um, 0.99 % narrow: match} -body {
    lvs_gate w0p99
} -result {1 1 0}

# ---- the ring check: usrail::flow::layout_check guardring (guardring.py through
# usrail::guardring::check, LU distance from the rule table) on the drawn LU cases: the
# drain middle 14.9 um (lu_inside) and 15.1 um (lu_licon) from the nearest ring licon,
# each 0.67 % from LU.2's 15 um.
proc edge_ring {name} {
    set drawn [file join [tcltest::temporaryDirectory] edges ring_cases]
    if {![file exists [file join $drawn $name.gds]]} {
        exec [usrail::guardring::python] [case guardring make_cases.py] $drawn $name 2>@1
    }
    set layout [edge_dir ring_$name]
    file copy [file join $drawn $name.gds] [file join $layout rclamp.gds]
    return $layout
}

proc ring_gate {name} {
    set layout [edge_ring $name]
    set v [usrail::flow::layout_check {name rclamp ports {VDD VSS}} guardring $layout [edge_dir ring_${name}_check]]
    regexp {max_dist_um=(\S+)} [dict get $v line] -> d
    set lu [usrail::guardring::lu_distance]
    return [list [dict get $v pass] [dict get $v figure] [expr {abs($d - $lu) / $lu <= 0.01}]]
}

test edges-ring-past {n-diffusion 15.1 um from the ring's licon (LU 15 um): the gate fails, within 1 % of the limit} -body {
    ring_gate lu_licon
} -result {0 0 1}

test edges-ring-inside {n-diffusion 14.9 um from the ring's licon: the gate passes, within 1 % of the limit} -body {
    ring_gate lu_inside
} -result {1 1 1}

# ---- the factor-2 rule (usrail::spec::check_limits through spec::load), the other way
# round from spec.test's cases: a limit tightened by exactly 2x loads, by 2.02x is refused.
test edges-factor2-tight-le {a <= limit at half the brief (2.0x) loads} -body {
    dict get [usrail::spec::load [case spec limit_tight_ok.spec]] rows demo leak limit
} -result {<= 250}

test edges-factor2-tight-ge {a >= limit at twice the brief (2.0x) loads} -body {
    dict get [usrail::spec::load [case spec limit_double_ok.spec]] rows demo ontime limit
} -result {>= 600}

foreach {name pattern} {
    limit_tight_past  {*row leak: limit 247.5 moves more than a factor of 2 from the brief's 500*}
    limit_double_past {*row ontime: limit 606 moves more than a factor of 2 from the brief's 300*}
} {
    test edges-factor2-$name "$name: 2.02x from the brief is refused" -body {
        list [catch {usrail::spec::load [case spec $name.spec]} msg] [string match $pattern $msg]
    } -result {1 1}
}

# ---- the fault catchers, each just past (caught) and just inside (not caught)

# DRC: bars 0.135 um apart, one grid unit under met1.2's 0.14 um: caught at the gap.
test edges-catch-drc-past {a met1.2 gap one grid unit short is caught at its place} -body {
    set d [usrail::magic::drc m1gap0135 [case magic layouts] [edge_dir catch_m1gap0135]]
    set v [usrail::faults::drc_verdict $d {1.0 0.5 1.135 1.5} met1.2]
    list [dict get $d count] [dict get $v caught] [string match {DRC: Metal1 spacing < 0.14 (met1.2) at *, the planted place} [dict get $v line]]
} -result {2 1 1}

test edges-catch-drc-inside {the gap at 0.14 um: not caught} -body {
    set d [usrail::magic::drc m1gap014 [case magic layouts] [edge_dir catch_m1gap014]]
    dict get [usrail::faults::drc_verdict $d {1.0 0.5 1.14 1.5} met1.2] line
} -result {DRC found no error}

proc lvs_catch {name} {
    set v [usrail::netgen::lvs rclamp [case netgen lvs layout_$name.spice] \
        [case netgen lvs schematic.spice] [edge_dir lvs_catch_$name]]
    return [usrail::faults::lvs_verdict $v XMD]
}

test edges-catch-lvs-past {XMD 1.01 % narrow: the width fault is caught on XMD} -body {
    set v [lvs_catch w1p01]
    list [dict get $v caught] [dict get $v line]
} -result {1 {LVS property error on XMD: sky130_fd_pr__nfet_01v8:MD: w 98.99/100.0}}

test edges-catch-lvs-inside {XMD 0.99 % narrow: not caught} -body {
    set v [lvs_catch w0p99]
    list [dict get $v caught] [dict get $v line]
} -result {0 {LVS found no property error}}

proc ring_catch_edge {name} {
    set layout [edge_ring $name]
    set v [usrail::guardring::check rclamp [file join $layout rclamp.gds] [edge_dir ring_catch_$name]]
    return [dict get [usrail::faults::ring_verdict $v] caught]
}

test edges-catch-ring-past {n-diffusion 0.67 % past LU.2: the ring fault is caught} -body {
    ring_catch_edge lu_licon
} -result 1

test edges-catch-ring-inside {n-diffusion 0.67 % inside LU.2: not caught} -body {
    ring_catch_edge lu_inside
} -result 0

# Simulated rows: the catcher on a run's output with its figure line set (from the
# committed w10 and capopen outputs, tests/cases/faults/README), as the faults step
# judges each run.
proc sim_catch_edge {row file line} {
    set spec [usrail::spec::load]
    set text [case_text faults $file]
    if {![regsub -line {^(vpeak|t_on)\s*=.*$} $text $line text]} { error "no figure line in $file" }
    set r [usrail::faults::run_figure ss85 $text [dict get $spec rows rclamp_mim $row measure] 0]
    return [dict get [usrail::faults::sim_verdict $row [dict get $spec rows rclamp_mim $row] [list $r]] caught]
}

test edges-catch-sim-le-past {rail_peak_v (<= 3.6 V) at 3.6036 V, 0.1 % past: caught} -body {
    sim_catch_edge rail_peak_v esd_peak_3p601.out "vpeak = 3.6036"
} -result 1

test edges-catch-sim-le-inside {rail_peak_v at 3.5964 V, 0.1 % inside, and at exactly 3.6 V: not caught} -body {
    lmap v {3.5964 3.600000e+00} { sim_catch_edge rail_peak_v esd_peak_3p601.out "vpeak = $v" }
} -result {0 0}

test edges-catch-sim-ge-past {on_time_ss (>= 300 ns) at 299.7 ns, 0.1 % past: caught} -body {
    sim_catch_edge on_time_ss on_time_300p5.out "t_on = 2.997e-07"
} -result 1

test edges-catch-sim-ge-inside {on_time_ss at 300.3 ns, 0.1 % inside, and at exactly 300 ns: not caught} -body {
    lmap v {3.003e-07 3.00000e-07} { sim_catch_edge on_time_ss on_time_300p5.out "t_on = $v" }
} -result {0 0}

# The drawn MOM's gate as a fault catcher (usrail::faults::momcap_verdict on the figures a
# fault's extraction gives): mom_c_design_err <= 10 % of the design value, 2 pF.
proc mom_catch {vx} {
    set m [dict create mom_c_eq1 1.9e-12 mom_c_eq2 1.9e-12 mom_c_term 1.9e-12 mom_c_vx $vx]
    return [dict get [usrail::faults::momcap_verdict [usrail::spec::load] rclamp_mom mom_c_design_err $m] caught]
}

test edges-catch-mom-past {C(VX,VSS) 2.202 pF and 1.798 pF, 10.1 % off either way: caught} -body {
    list [mom_catch 2.202e-12] [mom_catch 1.798e-12]
} -result {1 1}

test edges-catch-mom-inside {2.198 pF, 1.802 pF (9.9 % off) and exactly 2.2 pF: not caught} -body {
    list [mom_catch 2.198e-12] [mom_catch 1.802e-12] [mom_catch 2.2e-12]
} -result {0 0 0}

# ---- the behavioural view (issue 11): its lines of the binding rows are judged as the
# transistor views' are, and its match (beh_match_leak, beh_match_vpeak: rel_diff <= 10 %,
# corner by corner) fails on one corner of many just past its edge, with the behavioural
# figure on either side of the extracted one, and passes just inside and at it.
# usrail::report::judge_cell with tests/cases/spec/edges_beh.spec (a <= row and a >= row
# on the extracted and behavioural views at fifteen corners, and their match) on figures
# made here: the extracted leakage 100 nA and up (5 % more per corner), the behavioural
# 5 % above it; the on-time 400 ns extracted, 420 ns behavioural, at ss.

# Figures in SI units; beh: {CORNER FACTOR ...} the behavioural leakage's factor on the
# extracted at those corners, or {CORNER {nA VALUE}} a value of its own; ontime {CORNER NS}
# the behavioural on-time there; drop {VIEW CORNER ...} figures left out.
proc edge_beh_figs {{beh {}} {ontime {}} {drop {}}} {
    set spec [usrail::spec::load [case spec edges_beh.spec]]
    set figs {}
    set k 0
    foreach c [dict keys [dict get $spec corners]] {
        set ext [expr {1e-7 * (1 + 0.05 * $k)}]
        incr k
        set b [expr {1.05 * $ext}]
        if {[dict exists $beh $c]} {
            set how [dict get $beh $c]
            set b [expr {[lindex $how 0] eq "nA" ? [lindex $how 1] * 1e-9 : $how * $ext}]
        }
        lappend figs [usrail::figure leak $ext view extracted corner $c] [usrail::figure leak $b view behavioural corner $c]
        if {$c in {ssm40 ss27 ss85}} {
            set t [expr {[dict exists $ontime $c] ? [dict get $ontime $c] : 420}]
            lappend figs [usrail::figure ontime 4e-7 view extracted corner $c] [usrail::figure ontime [expr {$t * 1e-9}] view behavioural corner $c]
        }
    }
    foreach {view c} $drop {
        set figs [lmap f $figs {expr {[dict get $f view] eq $view && ($c eq "*" || [dict get $f corner] eq $c) ? [continue] : $f}}]
    }
    return [usrail::report::judge_cell $spec demo $figs]
}

proc edge_beh_status {judged} {
    set out {}
    dict for {key j} $judged { lappend out $key [dict get $j status] }
    return $out
}

test edges-beh-rows-past {behavioural lines just past: 500.5 nA on <= 500 at one corner, 299.7 ns on >= 300 at one: each fails, naming it; the extracted lines pass} -body {
    set j [edge_beh_figs {ss85 {nA 500.5} ff85 {nA 499}} {ss85 299.7}]
    # (the extracted leakage there is 140 and 125 nA: the match, far off, is not looked at)
    list [lrange [edge_beh_status $j] 0 7] [dict get $j {leak behavioural} why] [dict get $j {ontime behavioural} why]
} -result {{{leak extracted} PASS {leak behavioural} FAIL {ontime extracted} PASS {ontime behavioural} FAIL} {worst 500.5 nA at ss85/behavioural misses <=500 nA} {worst 299.7 ns at ss85/behavioural misses >=300 ns}}

test edges-beh-rows-inside {behavioural lines just inside and at the limit: 499.5 and 500 nA, 300.3 and 300 ns: every line passes} -body {
    lrange [edge_beh_status [edge_beh_figs {ss85 {nA 499.5} ff85 {nA 500}} {ss85 300.3 ssm40 300}]] 0 7
} -result {{leak extracted} PASS {leak behavioural} PASS {ontime extracted} PASS {ontime behavioural} PASS}

test edges-beh-missing {a behavioural figure left out at one corner fails its line and the match, naming the corner; the whole view left out is UNMET, the match too} -body {
    set one [edge_beh_figs {} {} {behavioural ss85}]
    set all [edge_beh_figs {} {} {behavioural *}]
    list [dict get $one {leak behavioural} status] [dict get $one {leak behavioural} why] \
        [dict get $one {match -} status] [dict get $one {match -} why] [dict get $one {ontime behavioural} status] \
        [dict get $all {leak behavioural} status] [dict get $all {match -} status] [dict get $all {leak extracted} status]
} -result {FAIL {no figure at ss85} FAIL {no figure at ss85} FAIL UNMET UNMET PASS}

test edges-beh-match-one-past {the match at 5 % at fourteen corners and 10.01 % at one, the behavioural figure above or below the extracted: fails, naming that corner} -body {
    set out {}
    foreach factor {1.1001 0.8999} {
        set j [edge_beh_figs [list ss85 $factor]]
        set m [dict get $j {match -}]
        set pcts [lsort -unique [lmap f [dict get $m figs] {format %.2f [dict get $f value]}]]
        lappend out $factor [dict get $m status] [dict get $m why] $pcts [dict get $j {leak behavioural} status]
    }
    set out
} -result {1.1001 FAIL {worst 10.01 % at ss85/- misses <=10 %} {10.01 5.00} PASS 0.8999 FAIL {worst 10.01 % at ss85/- misses <=10 %} {10.01 5.00} PASS}

test edges-beh-match-one-inside {the match at 9.99 % and at exactly 10 % at one corner, above or below, 5 % at the rest: passes} -body {
    lmap factor {1.0999 0.9001 1.1 0.9} { dict get [edge_beh_figs [list ss85 $factor]] {match -} status }
} -result {PASS PASS PASS PASS}
