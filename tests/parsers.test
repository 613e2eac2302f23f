# Result parsers on committed outputs of real runs, failing cases included.

test ngspice-1 {a leakage run gives its figure} -body {
    set r [usrail::ngspice::parse [case_text ngspice leakage_ok.out] leak_standby]
    list [dict get $r problems] [expr {[dict get $r figures leak_standby] > 0}] [dict get $r note]
} -result {{} 1 {}}

test ngspice-2 {a run stopped by its runaway guard gives a lower bound, marked} -body {
    set r [usrail::ngspice::parse [case_text ngspice esd_stopped.out] rail_peak_v]
    list [dict get $r problems] [expr {[dict get $r figures rail_peak_v] >= 4.5}] [dict get $r note]
} -result {{} 1 {stopped by runaway guard: lower bound}}

test ngspice-3 {a failed .meas is a problem and its figure is missing} -body {
    set r [usrail::ngspice::parse [case_text ngspice leakage_meas_failed.out] leak_standby]
    list [llength [dict get $r problems]] [dict exists $r figures leak_standby] \
        [string match *failed* [dict get $r problems]] [string match {*figure leak_standby missing*} [dict get $r problems]]
} -result {3 0 1 1}

test ngspice-4 {an unknown subcircuit is a crash} -body {
    set r [usrail::ngspice::parse [case_text ngspice unknown_subckt.out] leak_standby]
    string match {*unknown subckt*} [dict get $r problems]
} -result 1

test ngspice-5 {a figure the bench does not feed is ignored; the fed one still missing} -body {
    set r [usrail::ngspice::parse [case_text ngspice on_time_ok.out] rail_peak_v]
    list [dict get $r figures] [dict get $r problems]
} -result {{} {{figure rail_peak_v missing}}}

test ngspice-6 {on-time figure read with its from/to trailer} -body {
    set r [usrail::ngspice::parse [case_text ngspice on_time_ok.out] on_time_ss]
    expr {[dict get $r figures on_time_ss] > 1e-7 && [dict get $r figures on_time_ss] < 2e-6}
} -result 1

test ngspice-feeds-1 {every rclamp bench names the rows it feeds, all in the spec} -body {
    set spec [usrail::spec::load]
    set bad {}
    foreach b [usrail::cell::benches rclamp] {
        foreach row [usrail::ngspice::feeds [usrail::ngspice::bench_file rclamp $b]] {
            if {![dict exists $spec rows $row]} { lappend bad $b:$row }
        }
    }
    set bad
} -result {}

test magic-drc-1 {DRC count and reasons} -body {
    set d [usrail::magic::parse_drc [case_text magic drc_errors.out]]
    list [dict get $d count] [expr {[llength [dict get $d why]] > 0}]
} -result {4 1}

test magic-drc-2 {a clean DRC} -body {
    dict get [usrail::magic::parse_drc [case_text magic drc_clean.out]] count
} -result 0

test magic-drc-3 {a DRC output without its count is an error} -body {
    list [catch {usrail::magic::parse_drc [case_text magic drc_nocount.out]} msg] $msg
} -result {1 {usrail: DRC count missing from Magic output}}

foreach {name match topology props} {
    match       1 1 0
    property    0 1 1
    mismatch    0 0 0
} {
    test netgen-$name "netgen verdict: $name" -body {
        set v [usrail::netgen::verdict [case_text netgen $name.out] [case_text netgen $name.json]]
        list [dict get $v match] [dict get $v topology] [dict get $v property_errors]
    } -result [list $match $topology $props]
}

test netgen-badjson {an unreadable report.json fails the match} -body {
    set v [usrail::netgen::verdict [case_text netgen match.out] "\{not json"]
    list [dict get $v match] [dict get $v reasons]
} -result {0 {{unreadable report.json}}}

test guardring-1 {guard-ring verdicts} -body {
    list [dict get [usrail::guardring::verdict 0 "GUARDRING PASS gates=20"] pass] \
         [dict get [usrail::guardring::verdict 1 "GUARDRING FAIL gates outside=20"] pass] \
         [dict get [usrail::guardring::verdict 1 "GUARDRING PASS gates=20"] pass]
} -result {1 0 0}

test guardring-2 {no verdict line is an error} -body {
    catch {usrail::guardring::verdict 2 "Traceback ..."} msg
    string match {usrail: guard-ring check gave no verdict*} $msg
} -result 1
