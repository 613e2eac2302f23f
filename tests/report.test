# The check: worst figure, margin, status per view, pex_meets, the UNMET list, release.

# Runs a script with usrail's report lines captured into varname; returns its result.
proc capture_stdout {script varname} {
    upvar 1 $varname text
    set usrail::capture 1
    set usrail::captured ""
    try {
        set result [uplevel 1 $script]
    } finally {
        set usrail::capture 0
    }
    set text $usrail::captured
    return $result
}

# The record of inputs the demo cell's figures carry: made from the demo cell as it is.
proc demo_inputs {} {
    return [dict create params [usrail::inputs::params [usrail::cell::load demo]]]
}

# Appends figure lines (dicts) to a result.tcl, each with the demo cell's inputs.
proc add_figures {path lines} {
    set f [open $path a]
    foreach line $lines {
        if {[string trim $line] eq ""} { continue }
        puts $f [dict merge $line [dict create inputs [demo_inputs]]]
    }
    close $f
}

# A build folder of figures for the cell "demo" under a scratch root.
proc with_figures {figfile body} {
    with_build [scratch report_root] {
        file mkdir [usrail::build_dir demo sim]
        add_figures [usrail::build_dir demo sim result.tcl] [split [case_text report $figfile] \n]
        uplevel 1 $body
    }
}



proc judged {specfile} {
    set spec [usrail::spec::load [case spec $specfile]]
    return [usrail::report::judge_cell $spec demo [usrail::report::collect demo]]
}

test report-worst-1 {worst is the largest for <=, the smallest for >=} -body {
    set figs [list [usrail::figure x 3] [usrail::figure x 7] [usrail::figure x 5]]
    list [dict get [usrail::report::worst {<= 10} $figs] value] [dict get [usrail::report::worst {>= 1} $figs] value]
} -result {7 3}

test report-margin-1 {margins} -body {
    list [usrail::report::margin {<= 500} 100] [usrail::report::margin {>= 300} 240] [usrail::report::margin {== 0} 0]
} -result {+80.0% -20.0% -}

test report-judge-1 {status per view: schematic passes, extracted misses at ss85} -body {
    with_figures figures.tcl {
        set j [judged minimal.spec]
        lmap key {{leak schematic} {leak extracted} {ontime schematic} {drc_clean -} {pex_meets -} {margin -}} {
            dict get $j $key status
        }
    }
} -result {PASS FAIL PASS PASS FAIL not-measured}

test report-judge-2 {the miss names the worst figure and where} -body {
    with_figures figures.tcl {
        dict get [judged minimal.spec] {leak extracted} why
    }
} -result {worst 600 nA at ss85/extracted misses <=500 nA}

test report-unmet-1 {check lists every binding miss; unreleased check exits 0} -body {
    with_figures figures.tcl {
        set spec [usrail::spec::load [case spec minimal.spec]]
        set code [capture_stdout {usrail::report::check $spec demo} text]
        list $code [regexp {UNMET \(3\):} $text] [regexp {leak \(extracted\)\s+\[demo\]\s+FAIL} $text] \
            [regexp {pex_meets\s+\[demo\]\s+FAIL} $text]
    }
} -result {0 1 1 1}

test report-pex-1 {pex_meets names the extracted rows that miss} -body {
    with_figures figures.tcl {
        dict get [judged minimal.spec] {pex_meets -} why
    }
} -result {extracted view misses leak}

test report-unmet-2 {once released, a binding miss fails check} -body {
    with_figures figures.tcl {
        set spec [usrail::spec::load [case spec released.spec]]
        capture_stdout {usrail::report::check $spec demo} text
    }
} -result 1

test report-missing-1 {a missing corner fails the row though the others pass} -body {
    with_figures figures.tcl {
        set saved [usrail::spec::load [case spec minimal.spec]]
        dict set saved rows demo ontime corners {tt27 ss85}
        set j [usrail::report::judge_cell $saved demo [usrail::report::collect demo]]
        list [dict get $j {ontime schematic} status] [dict get $j {ontime schematic} why]
    }
} -result {FAIL {no figure at tt27}}

test report-unmeasured-1 {nothing measured: binding rows UNMET, pex_meets UNMET} -body {
    with_build [scratch empty_root] {
        set j [judged minimal.spec]
        list [dict get $j {leak schematic} status] [dict get $j {pex_meets -} status]
    }
} -result {UNMET UNMET}


test report-mc-1 {a mismatch line is judged on its worst run, apart from the corner runs} -body {
    with_figures figures.tcl {
        set j [judged minimal.spec]
        list [dict get $j {leak {schematic mm}} status] [dict get [dict get $j {leak {schematic mm}} worst] mc] \
             [dict get [dict get $j {leak schematic} worst] value] [dict get $j {leak {extracted mm}} status]
    }
} -result {PASS 3 4e-10 UNMET}

test report-mc-2 {one run just past the limit fails the mismatch line, and check names it} -body {
    with_figures figures.tcl {
        add_figures [usrail::build_dir demo sim result.tcl] {{row leak view schematic corner ss85 value 5.01e-7 note {} mc 4}}
        set spec [usrail::spec::load [case spec minimal.spec]]
        set code [capture_stdout {usrail::report::check $spec demo} text]
        list [dict get [judged minimal.spec] {leak {schematic mm}} status] \
            [regexp {leak \(schematic mm\)\s+\[demo\]\s+FAIL: worst 501 nA at ss85/schematic misses <=500 nA} $text] \
            [regexp {mismatch leak schematic ss85: 4 runs, mean 447.5 nA, sigma 98.4 nA, worst 501 nA \(run 4\)} $text]
    }
} -result {FAIL 1 1}

# Every kind of gate at its edge: just inside passes, just past fails, on each side.
foreach {name limit value status} {
    le-inside {<= 3.6} 3.5964 PASS
    le-past   {<= 3.6} 3.6036 FAIL
    le-at     {<= 3.6} 3.6    PASS
    ge-inside {>= 300} 300.3  PASS
    ge-past   {>= 300} 299.7  FAIL
    eq-inside {== 0}   0      PASS
    eq-past   {== 0}   1      FAIL
    eq1-past  {== 1}   0      FAIL
} {
    test report-edge-$name "gate $limit with $value: $status" -body {
        set row [dict create kind binding limit $limit unit V]
        dict get [usrail::report::judge $row [list [usrail::figure r $value corner c1]] {c1}] status
    } -result $status
}

test report-edge-missing {a missing figure fails a row whose other corners pass} -body {
    set row [dict create kind binding limit {<= 3.6} unit V]
    set j [usrail::report::judge $row [list [usrail::figure r 1.0 corner c1]] {c1 c2}]
    list [dict get $j status] [dict get $j why]
} -result {FAIL {no figure at c2}}

test report-edge-none {no figure at all: a binding row is UNMET, a stretch row not-measured} -body {
    list [dict get [usrail::report::judge {kind binding limit {<= 1} unit V} {} {c1}] status] \
         [dict get [usrail::report::judge {kind stretch limit {<= 1} unit V} {} {c1}] status]
} -result {UNMET not-measured}

test report-edge-stretch {a stretch row past its target prints in lower case and gates nothing} -body {
    set j [usrail::report::judge {kind stretch limit {<= 0.15} unit Ohm} [list [usrail::figure w 0.1502]] {}]
    dict get $j status
} -result fail

test report-pex-2 {pex_meets counts binding lines only: a stretch miss in the extracted view does not fail it} -body {
    set judged [dict create {a extracted} {status PASS stale {}} {b extracted} {status fail stale {}} {c schematic} {status FAIL stale {}}]
    dict get [lindex [dict get [usrail::calc::derive {all_pass extracted} [dict create lines $judged params {}]] figures] 0] value
} -result 1

test report-collect-1 {the faults step's count is collected; the planted faults' own runs and sweeps are not} -body {
    with_build [scratch collect_root] {
        usrail::write_figures [usrail::build_dir demo faults] [list [usrail::figure faults_missed 0]]
        usrail::write_figures [usrail::build_dir demo faults width lvs] [list [usrail::figure lvs_match 0]]
        usrail::write_figures [usrail::build_dir demo sweep discharge_w=500 sim] [list [usrail::figure leak 1e-6]]
        usrail::write_figures [usrail::build_dir demo lvs] [list [usrail::figure lvs_match 1]]
        lsort [lmap f [usrail::report::collect demo] {list [dict get $f row] [dict get $f value]}]
    }
} -result {{faults_missed 0} {lvs_match 1}}

# ---- stale figures: a figure whose inputs moved since its run is never judged

test report-stale-1 {a figure whose cell parameters changed since its run is stale: its line is UNMET, naming what changed} -body {
    with_figures figures.tcl {
        add_figures [usrail::build_dir demo sim result.tcl] {}
        # one more run of ontime, made from other parameters than the cell has now
        set f [open [usrail::build_dir demo sim result.tcl] a]
        puts $f {row ontime view schematic corner ss85 value 4e-7 note {} mc {} inputs {params 0000}}
        close $f
        set spec [usrail::spec::load [case spec minimal.spec]]
        capture_stdout {usrail::report::check $spec demo} text
        list [regexp -line {^ontime\s+schematic\s+.*\s+UNMET$} $text] \
            [regexp {ontime \(schematic\)\s+\[demo\]\s+UNMET: stale: params changed since the run \(1 figure\(s\) at ss85\); rerun} $text]
    }
} -result {1 1}

test report-stale-2 {a figure with no record of its inputs is stale too} -body {
    with_figures figures.tcl {
        set f [open [usrail::build_dir demo sim result.tcl] a]
        puts $f {row drc_clean value 0}
        close $f
        set spec [usrail::spec::load [case spec minimal.spec]]
        capture_stdout {usrail::report::check $spec demo} text
        regexp {drc_clean\s+\[demo\]\s+UNMET: stale: no record of its inputs changed since the run} $text
    }
} -result 1

test report-stale-3 {a fresh figure beside it keeps the line judged on the fresh one only; the table prints "stale" where only stale figures stand} -body {
    set row [dict create kind binding limit {<= 500} brief {<= 500} unit nA]
    set fresh [list [usrail::figure leak 1e-7 corner tt27]]
    set old [list [dict merge [usrail::figure leak 9e-7 corner ss85] {stale netlist}]]
    set j [usrail::report::judged_line $row $fresh {tt27 ss85} $old]
    list [dict get $j status] [dict get $j why] [lrange [usrail::report::row_line $row leak schematic $j {tt27 ss85}] 4 5]
} -result {UNMET {stale: netlist changed since the run (1 figure(s) at ss85); rerun} {100 stale}}

test report-stale-4 {a stale stretch line reads "stale" and gates nothing} -body {
    set row [dict create kind stretch limit {<= 1} unit V]
    dict get [usrail::report::judge $row {} {} [list [dict merge [usrail::figure v 0.5] {stale bench}]]] status
} -result stale

test report-lower-bound-1 {a lower bound under a <= limit fails: the true figure is higher} -body {
    set row [dict create kind binding limit {<= 3.6} unit V]
    set figs [list [usrail::figure v 2.7 corner c1] [usrail::figure v 3.0 corner c2 note {stopped by runaway guard: lower bound}]]
    set j [usrail::report::judge $row $figs {c1 c2}]
    list [dict get $j status] [dict get $j why]
} -result {FAIL {only a lower bound, 3 V, at c2/-: the true figure is higher}}

test report-lower-bound-2 {a lower bound over a >= limit passes: the true figure is higher still} -body {
    set row [dict create kind binding limit {>= 2} unit A]
    dict get [usrail::report::judge $row [list [usrail::figure i 3 corner c1 note {lower bound: every amplitude passed}]] {c1}] status
} -result PASS

# ---- drift: a behavioural figure whose calibration no longer holds fails its line

test report-drift-1 {a drifted figure fails its line with one reason naming the corners, over a passing figure, a stale one, and on a stretch row in lower case} -body {
    set row [dict create kind binding limit {<= 500} brief {<= 500} unit nA]
    set cause "were fitted on another transistor view (netlist, layout or parameters changed since the calibration): rerun 'usrail calibrate x'"
    set ok [usrail::figure leak 1e-7 view behavioural corner tt27]
    set drifted [dict merge [usrail::figure leak 1e-7 view behavioural corner ss85] [list drift $cause]]
    set old [dict merge [usrail::figure leak 1e-7 view behavioural corner ff85] [list stale netlist drift $cause]]
    set a [usrail::report::judge $row [list $ok $drifted] {tt27 ss85}]
    set b [usrail::report::judge $row [list $ok] {tt27 ff85} [list $old]]
    set c [usrail::report::judge [dict set row kind stretch] [list $ok $drifted] {tt27 ss85}]
    set d [usrail::report::judge [dict set row kind binding] [list $ok] {tt27}]
    list [dict get $a status] [dict get $a why] [expr {[dict get $a drift] eq [dict get $a why]}] \
        [dict get $b status] [string match "behavioural parameters of ff85 were fitted on*" [dict get $b why]] \
        [dict get $c status] [dict get $d status] [dict get $d drift]
} -result {FAIL {behavioural parameters of ss85 were fitted on another transistor view (netlist, layout or parameters changed since the calibration): rerun 'usrail calibrate x'} 1 FAIL 1 fail PASS {}}

test report-drift-2 {corners that drifted for the same cause share one clause; another cause gets its own} -body {
    set row [dict create kind binding limit {<= 10} brief {<= 10} unit %]
    set figs [lmap {c cause} {tt27 {were A} ss85 {were A} ff85 {were B}} {
        dict merge [usrail::figure m 1 view behavioural corner $c] [list drift $cause]
    }]
    dict get [usrail::report::judge $row $figs {tt27 ss85 ff85}] why
} -result {behavioural parameters of ss85, tt27 were A; behavioural parameters of ff85 were B}
