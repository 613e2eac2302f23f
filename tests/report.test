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

# A build folder of figures for the cell "demo" under a scratch root.
proc with_figures {figfile body} {
    set saved $usrail::root
    set usrail::root [file join [tcltest::temporaryDirectory] report_root]
    file delete -force $usrail::root
    file mkdir [usrail::build_dir demo sim]
    file copy [case report $figfile] [usrail::build_dir demo sim result.tcl]
    try { uplevel 1 $body } finally { set usrail::root $saved }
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
        list $code [regexp {UNMET \(2\):} $text] [regexp {leak \(extracted\)\s+\[demo\]\s+FAIL} $text] \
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
        dict set saved rows ontime corners {tt27 ss85}
        set j [usrail::report::judge_cell $saved demo [usrail::report::collect demo]]
        list [dict get $j {ontime schematic} status] [dict get $j {ontime schematic} why]
    }
} -result {FAIL {no figure at tt27}}

test report-unmeasured-1 {nothing measured: binding rows UNMET, pex_meets UNMET} -body {
    set saved $usrail::root
    set usrail::root [file join [tcltest::temporaryDirectory] empty_root]
    try {
        set j [judged minimal.spec]
        list [dict get $j {leak schematic} status] [dict get $j {pex_meets -} status]
    } finally { set usrail::root $saved }
} -result {UNMET UNMET}

