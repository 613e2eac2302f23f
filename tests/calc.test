# Calculated rows (lib/usrail/calc.tcl): each calculation at the edges of the rows it
# serves, its staleness, and a miss named. Lines are built as usrail::report::judge_cell
# builds them: {ID VIEW} -> {status S figs F stale S}.

proc calc_line {status figs {stale {}}} {
    return [dict create status $status figs $figs stale $stale]
}

# figures of one row at corners: {CORNER VALUE ...}
proc calc_figs {id view pairs} {
    return [lmap {c v} $pairs {usrail::figure $id $v view $view corner $c}]
}

proc calc_derive {calc lines {params {}}} {
    return [usrail::calc::derive $calc [dict create lines $lines params $params]]
}

# a binding % row judged on a derived line, as check judges it
proc calc_judge {limit d} {
    set row [dict create kind binding limit $limit brief $limit unit %]
    set j [usrail::report::judged_line $row [dict get $d figures] [dict get $d expected]]
    return [list [dict get $j status] [dict get $j why]]
}

test calc-known-1 {the calculations a row may name} -body {
    usrail::calc::known
} -result {all_pass rel_diff}

test calc-all-pass-1 {all_pass: 1 when every binding line of the view passes, mismatch lines included} -body {
    set lines [dict create {a extracted} [calc_line PASS {}] {a {extracted mm}} [calc_line PASS {}] {b schematic} [calc_line FAIL {}]]
    set d [calc_derive {all_pass extracted} $lines]
    list [lmap f [dict get $d figures] {list [dict get $f value] [dict get $f view]}] [dict get $d stale]
} -result {{{1 extracted}} {}}

test calc-all-pass-2 {all_pass: a mismatch line that fails makes it 0, naming the row} -body {
    set lines [dict create {a extracted} [calc_line PASS {}] {a {extracted mm}} [calc_line FAIL {}]]
    set d [calc_derive {all_pass extracted} $lines]
    list [dict get [lindex [dict get $d figures] 0] value] [dict get $d why]
} -result {0 {extracted view misses a}}

test calc-all-pass-3 {all_pass: nothing measured yet gives no figure; stale lines make it stale, by name} -body {
    set none [calc_derive {all_pass extracted} [dict create {a extracted} [calc_line UNMET {}]]]
    set old [calc_derive {all_pass extracted} [dict create {a extracted} [calc_line UNMET {} {x}] {b extracted} [calc_line PASS {}]]]
    list [dict get $none figures] [dict get $old stale]
} -result {{} {extracted figures of a}}

test calc-rel-diff-1 {rel_diff per corner, |A - B| / |B| in %, B's corners expected} -body {
    set lines [dict create \
        {v behavioural} [calc_line PASS [calc_figs v behavioural {tt27 1.1 ss85 2.0}]] \
        {v extracted} [calc_line PASS [calc_figs v extracted {tt27 1.0 ss85 2.5}]]]
    set d [calc_derive {rel_diff v/behavioural v/extracted} $lines]
    list [lmap f [dict get $d figures] {list [dict get $f corner] [format %.6g [dict get $f value]]}] [dict get $d expected]
} -result {{{tt27 10} {ss85 20}} {tt27 ss85}}

# a 10 % gate at its edges: 10.01 % past fails, 9.99 % inside and exactly 10 % pass
foreach {name a status} {past 1.1001 FAIL inside 1.0999 PASS at 1.1 PASS} {
    test calc-rel-diff-edge-$name "rel_diff on a <= 10 % row: A = $a x B" -body {
        set lines [dict create {v behavioural} [calc_line PASS [calc_figs v behavioural [list c1 $a]]] \
            {v extracted} [calc_line PASS [calc_figs v extracted {c1 1.0}]]]
        lindex [calc_judge {<= 10} [calc_derive {rel_diff v/behavioural v/extracted} $lines]] 0
    } -result [expr {$status eq "" ? "PASS" : $status}]
}

test calc-rel-diff-missing {rel_diff: a corner of B that A lacks is missing, and the line fails naming it} -body {
    set lines [dict create {v behavioural} [calc_line PASS [calc_figs v behavioural {tt27 1.0}]] \
        {v extracted} [calc_line PASS [calc_figs v extracted {tt27 1.0 ss85 2.0}]]]
    calc_judge {<= 10} [calc_derive {rel_diff v/behavioural v/extracted} $lines]
} -result {FAIL {no figure at ss85}}

test calc-rel-diff-none {rel_diff: no figure of A at all (the behavioural view not built) is not measured: UNMET} -body {
    set lines [dict create {v extracted} [calc_line PASS [calc_figs v extracted {tt27 1.0}]]]
    calc_judge {<= 10} [calc_derive {rel_diff v/behavioural v/extracted} $lines]
} -result {UNMET {not measured yet}}

test calc-rel-diff-param {rel_diff against a cell parameter: 2.21 pF is 10.5 % off 2 pF, 2.19 pF 9.5 %} -body {
    set out {}
    foreach c {2.21e-12 2.19e-12} {
        set lines [dict create {c -} [calc_line measured [list [usrail::figure c $c]]]]
        lappend out [calc_judge {<= 10} [calc_derive {rel_diff c param:detector_c} $lines {detector_c 2e-12}]]
    }
    set out
} -result {{FAIL {worst 10.5 % at -/- misses <=10 %}} {PASS {}}}

test calc-rel-diff-stale {rel_diff: a stale operand makes the calculation stale, naming it} -body {
    set lines [dict create {c -} [calc_line measured [list [usrail::figure c 2e-12]] [list [usrail::figure c 1e-12]]]]
    dict get [calc_derive {rel_diff c param:detector_c} $lines {detector_c 2e-12}] stale
} -result {figures of c}

test calc-rel-diff-drift {rel_diff: a line it reads that drifted from its calibration gives its reason as the calculation's drift; an undrifted pair none} -body {
    set b [calc_line FAIL [calc_figs v behavioural {tt27 1.0}]]
    dict set b drift "behavioural parameters of tt27 were fitted on another transistor view"
    set e [calc_line PASS [calc_figs v extracted {tt27 1.0}]]
    set drifted [calc_derive {rel_diff v/behavioural v/extracted} [dict create {v behavioural} $b {v extracted} $e]]
    set twin [calc_derive {rel_diff v/behavioural v/extracted} [dict create {v behavioural} [calc_line PASS [calc_figs v behavioural {tt27 1.0}]] {v extracted} $e]]
    list [dict get $drifted drift] [llength [dict get $drifted figures]] [dict get $twin drift]
} -result {{behavioural parameters of tt27 were fitted on another transistor view} 1 {}}

test calc-check-1 {arguments are checked against the cell's rows} -body {
    set rows [dict create v {bench bench_x views {schematic extracted behavioural}} w {bench bench_y views {schematic extracted}} \
        c {bench momcap} p {bench calc calc {all_pass extracted}}]
    lmap calc {{rel_diff v/behavioural v/extracted} {rel_diff c param:x} {rel_diff v c} {rel_diff c v/layout}
               {rel_diff p c} {rel_diff c/extracted c} {all_pass layout} {all_pass extracted x}
               {rel_diff w/behavioural w/extracted} {all_pass behavioural}} {
        expr {[catch {usrail::calc::check $calc $rows} m] ? $m : "ok"}
    }
} -result {ok ok {v is simulated: name its view, v/VIEW} {row v has no view 'layout' (its views: schematic extracted behavioural)} {row p is itself calculated} {c has no views (bench momcap)} {expected 'all_pass VIEW' with VIEW one of: schematic extracted behavioural} {expected 'all_pass VIEW' with VIEW one of: schematic extracted behavioural} {row w has no view 'behavioural' (its views: schematic extracted)} ok}

test calc-rows-1 {the rows a calculation reads by name: rel_diff's operands, none for all_pass} -body {
    list [usrail::calc::rows {rel_diff v/behavioural v/extracted}] [usrail::calc::rows {rel_diff c param:x}] \
        [usrail::calc::rows {rel_diff a b}] [usrail::calc::rows {all_pass extracted}]
} -result {v c {a b} {}}
