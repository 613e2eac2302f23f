# The sub-commands. Each sign-off step writes its figures to result.tcl in its run folder
# and fails, with a one-line reason, when its check misses.

namespace eval usrail::flow {
    variable commands {sim layout drc lvs guardring pex faults check signoff}
    # the spec row each layout check feeds
    variable check_rows {drc drc_clean lvs lvs_match guardring guard_ring}
}

proc usrail::flow::dispatch {command argv} {
    variable commands
    if {$command ni $commands} {
        usrail::fail "unknown command '$command' (known: [join $commands {, }]; usrail --help)"
    }
    set spec [usrail::spec::load]
    if {$command eq "check"} {
        if {[llength $argv] > 1} { usrail::fail "check takes at most one cell" }
        set cells [expr {[llength $argv] ? [usrail::cell::load [lindex $argv 0]] : ""}]
        return [cmd_check $spec [expr {$cells eq "" ? [spec_cells $spec] : [dict get $cells name]}]]
    }
    if {![llength $argv] || [string match --* [lindex $argv 0]]} {
        usrail::fail "$command needs a cell (known: [join [usrail::cell::known] {, }])"
    }
    set argv [lassign $argv cell]
    set info [usrail::cell::load $cell]
    set defaults [dict create jobs [usrail::core_count]]
    if {$command eq "sim"} { dict set defaults view schematic; dict set defaults corners "" }
    if {$command eq "layout"} { dict set defaults fault none }
    set opts [usrail::parse_options $argv $defaults]
    if {![string is integer -strict [dict get $opts jobs]] || [dict get $opts jobs] < 1} {
        usrail::fail "--jobs must be a positive integer"
    }
    usrail::kit::paths
    return [cmd_$command $spec $info $opts]
}

proc usrail::flow::spec_cells {spec} {
    return [lsort -unique [lmap {id row} [dict get $spec rows] {dict get $row cell}]]
}

proc usrail::flow::layout_dir {cell} {
    set dir [usrail::build_dir $cell layout]
    if {![file exists [file join $dir $cell.gds]]} {
        usrail::fail "no layout of $cell in $dir: run 'usrail layout $cell' first"
    }
    return $dir
}

# ---- simulation ------------------------------------------------------------------------

proc usrail::flow::cmd_sim {spec info opts} {
    set cell [dict get $info name]
    set view [dict get $opts view]
    set netlist [usrail::cell::view_netlist $info $view]
    set only [split [dict get $opts corners] ,]
    foreach c $only { usrail::spec::corner $spec $c }
    set jobs {}
    dict for {bench plan} [usrail::spec::bench_plan $spec $cell] {
        if {$view ni [dict get $plan views]} { continue }
        foreach c [expr {[llength $only] ? $only : [dict get $plan corners]}] {
            lappend jobs [usrail::ngspice::prepare $cell $bench $view $c \
                [usrail::spec::corner $spec $c] $netlist]
        }
    }
    if {![llength $jobs]} { usrail::fail "no bench of $cell runs on view $view" }
    usrail::say "sim $cell $view: [llength $jobs] runs, [dict get $opts jobs] at a time"
    set codes [usrail::jobs::run_all $jobs [dict get $opts jobs]]
    set failures {}
    foreach job $jobs {
        set name [dict get $job name]
        set out [usrail::read_text [file join [dict get $job dir] run.out]]
        set result [usrail::ngspice::parse $out [dict get $job feeds]]
        if {[dict get $codes $name] != 0} {
            dict lappend result problems "ngspice exit code [dict get $codes $name]"
        }
        if {[llength [dict get $result problems]]} {
            lappend failures "$name: [join [dict get $result problems] {; }]"
            continue
        }
        set figures [lmap {row value} [dict get $result figures] {
            usrail::figure $row $value view $view corner [dict get $job corner] note [dict get $result note]
        }]
        usrail::write_figures [dict get $job dir] $figures
        usrail::say "  $name: [join [lmap {row value} [dict get $result figures] {string cat "$row = $value"}] {, }] [dict get $result note]"
    }
    if {[llength $failures]} {
        usrail::fail "sim $cell $view: [llength $failures] run(s) failed: [join $failures { | }]"
    }
    return 0
}

# ---- layout and its checks ---------------------------------------------------------------

# --fault builds a planted fault in place of the cell, to see a check catch it by hand.
proc usrail::flow::cmd_layout {spec info opts} {
    set cell [dict get $info name]
    set fault [dict get $opts fault]
    if {$fault ne "none" && ![dict exists $info faults $fault]} {
        usrail::fail "cell $cell has no fault '$fault' (known: [join [dict keys [dict get $info faults]] {, }])"
    }
    set dir [usrail::fresh_dir [usrail::build_dir $cell layout]]
    lassign [usrail::magic::build $info $dir $fault] x0 y0 x1 y1
    set area [expr {($x1 - $x0) * ($y1 - $y0) * 1e-6}]
    if {$fault eq "none"} { usrail::write_figures $dir [list [usrail::figure area_total $area]] }
    usrail::say "layout $cell: [format {%.2f x %.2f um = %.5f mm2} [expr {$x1 - $x0}] [expr {$y1 - $y0}] $area] -> [file join $dir $cell.gds]"
    return 0
}

# The three layout checks share one verdict form:
#   {pass 0|1  figure VALUE  caught 0|1  line TEXT}
# `caught` is whether the fault the check exists for was seen: any DRC error, an LVS
# property error on a matching topology, a failed ring check.
proc usrail::flow::layout_check {info check layout_dir dir} {
    set cell [dict get $info name]
    switch $check {
        drc {
            set d [usrail::magic::drc $cell $layout_dir $dir]
            set n [dict get $d count]
            set eg [expr {$n ? ", e.g. [lindex [dict get $d why] 0]" : " (drc(full), flattened)"}]
            return [dict create pass [expr {$n == 0}] figure $n caught [expr {$n > 0}] \
                line "DRC of $cell: $n errors$eg"]
        }
        lvs {
            set netlist [usrail::magic::extract_lvs $cell $layout_dir $dir]
            set v [usrail::netgen::lvs $cell $netlist [usrail::cell::schematic $info] $dir]
            set m [dict get $v match]
            set line [expr {$m ? "LVS of $cell: circuits match uniquely, no property errors"
                : "LVS of $cell does not match: [join [dict get $v reasons] {, }] (see [file join $dir report.out])"}]
            return [dict create pass $m figure $m line $line \
                caught [expr {[dict get $v topology] && [dict get $v property_errors]}]]
        }
        guardring {
            set v [usrail::guardring::check $cell [file join $layout_dir $cell.gds] $dir]
            set p [dict get $v pass]
            return [dict create pass $p figure $p caught [expr {!$p}] \
                line "guard-ring check of $cell: [dict get $v line]"]
        }
    }
    usrail::fail "cell $cell: unknown layout check '$check' (drc, lvs, guardring)"
}

proc usrail::flow::run_layout_check {check info} {
    variable check_rows
    set cell [dict get $info name]
    set dir [usrail::fresh_dir [usrail::build_dir $cell $check]]
    set v [layout_check $info $check [layout_dir $cell] $dir]
    usrail::write_figures $dir [list [usrail::figure [dict get $check_rows $check] [dict get $v figure]]]
    if {![dict get $v pass]} { usrail::fail [dict get $v line] }
    usrail::say [dict get $v line]
    return 0
}

proc usrail::flow::cmd_drc {spec info opts} { return [run_layout_check drc $info] }
proc usrail::flow::cmd_lvs {spec info opts} { return [run_layout_check lvs $info] }
proc usrail::flow::cmd_guardring {spec info opts} { return [run_layout_check guardring $info] }

proc usrail::flow::cmd_pex {spec info opts} {
    set cell [dict get $info name]
    set dir [usrail::fresh_dir [usrail::build_dir $cell pex]]
    set netlist [usrail::magic::extract_rc $cell [layout_dir $cell] $dir]
    set text [usrail::read_text $netlist]
    usrail::say "pex $cell: [regexp -all -line {^R} $text] resistors, [regexp -all -line {^C} $text] capacitors -> $netlist"
    return 0
}

# ---- planted faults ----------------------------------------------------------------------

# Each fault is built by the same layout script with its switch set, in its own folder,
# and must be caught by exactly the check the cell names for it.
proc usrail::flow::cmd_faults {spec info opts} {
    set cell [dict get $info name]
    set base [usrail::fresh_dir [usrail::build_dir $cell faults]]
    set caught 0
    set missed {}
    dict for {fault catcher} [dict get $info faults] {
        set layout [usrail::fresh_dir [file join $base $fault layout]]
        usrail::magic::build $info $layout $fault
        set dir [usrail::fresh_dir [file join $base $fault $catcher]]
        set v [layout_check $info $catcher $layout $dir]
        set hit [dict get $v caught]
        usrail::say "fault $fault -> $catcher: [expr {$hit ? {caught} : {NOT CAUGHT}}] ([dict get $v line])"
        if {$hit} { incr caught } else { lappend missed $fault }
    }
    usrail::write_figures $base [list [usrail::figure faults_missed [llength $missed]]]
    usrail::say "faults $cell: $caught of [dict size [dict get $info faults]] caught"
    if {[llength $missed]} { usrail::fail "planted faults not caught: [join $missed {, }]" }
    return 0
}

# ---- check and sign-off -----------------------------------------------------------------

proc usrail::flow::cmd_check {spec cells} {
    return [usrail::report::check $spec $cells]
}

proc usrail::flow::cmd_signoff {spec info opts} {
    set cell [dict get $info name]
    usrail::fresh_dir [usrail::build_dir $cell]
    cmd_layout $spec $info [dict merge $opts {fault none}]
    foreach step {drc lvs guardring} {
        cmd_$step $spec $info $opts
    }
    cmd_sim $spec $info [dict merge $opts {view schematic corners ""}]
    cmd_pex $spec $info $opts
    cmd_sim $spec $info [dict merge $opts {view extracted corners ""}]
    cmd_faults $spec $info $opts
    usrail::say ""
    return [cmd_check $spec [list $cell]]
}
