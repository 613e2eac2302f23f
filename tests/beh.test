# The behavioural view (lib/usrail/beh.tcl): its parameter files and their calibration
# line, the model compiled by OpenVAF, runs of the view, and drift: a parameter file
# whose transistor view or model moved since its fit fails the check, with one reason.
# On the fixture folder tests/cases/beh/behdemo (two variants, beh_a and beh_b), copied
# to a scratch cell root: the tests edit the copy, never the repository.

# The fixture copied to a fresh scratch root that usrail then searches for cells; returns
# the copy's folder. beh_done puts the roots back.
proc beh_fixture {} {
    set root [scratch beh cells]
    file copy [case beh behdemo] [file join $root behdemo]
    set ::beh_saved_dirs $usrail::cell::extra_dirs
    set usrail::cell::extra_dirs [concat $usrail::cell::extra_dirs [list $root]]
    return [file join $root behdemo]
}

proc beh_done {} {
    set usrail::cell::extra_dirs $::beh_saved_dirs
}

proc beh_spec {} {
    return [usrail::spec::load [case beh beh.spec]]
}

# Writes a cell's parameter file of a corner as `usrail calibrate` does: the calibration
# line of the transistor view and model as they are now, changed by `change` (a dict:
# another fitted_on, model, corner), and the model card's parameters.
proc beh_params {cell cname {change {}} {card "ileak=2e-10"}} {
    set info [usrail::cell::load $cell]
    set cal [dict create cell $cell corner $cname \
        fitted_on [usrail::inputs::transistor_print $info [usrail::spec::corner [beh_spec] $cname]] \
        model [usrail::inputs::file_print [usrail::beh::source $cell]]]
    set path [usrail::beh::param_file $cell $cname]
    usrail::write_text $path [join [list "* $cell behavioural view at $cname (tests/beh.test)" \
        "* usrail calibration: [list [dict merge $cal $change]]" \
        ".model ${cell}_$cname behdemo_beh" "+ $card" \
        ".subckt $cell VDD VSS" "Nclamp VDD VSS VG ${cell}_$cname" ".ends $cell"] \n]\n
    return $path
}

# A file of the fixture copy with one text replaced by another (a planted edit).
proc beh_edit {path from to} {
    set text [usrail::read_text $path]
    if {[string first $from $text] < 0} { error "beh_edit: '$from' not in $path" }
    usrail::write_text $path [string map [list $from $to] $text]
}

# {code MESSAGE one-line}: how a call failed.
proc beh_fails {script} {
    set code [catch {uplevel 1 $script} msg opts]
    set ec [expr {$code ? [lindex [dict get $opts -errorcode] 0] : "none"}]
    return [list $ec $msg [expr {[string first \n $msg] < 0}]]
}

# Runs a script with usrail's report lines captured into varname; returns its result.
proc beh_capture {script varname} {
    upvar 1 $varname text
    set usrail::capture 1
    set usrail::captured ""
    try { set result [uplevel 1 $script] } finally { set usrail::capture 0 }
    set text $usrail::captured
    return $result
}

proc beh_opts {args} {
    return [dict merge [dict create view behavioural corners {} mc-runs 8 jobs 2] $args]
}

# ---- where the view's files are ----------------------------------------------------------

test beh-paths-1 {the folder's model source, and one parameter file per cell and corner} -setup {
    set dir [beh_fixture]
} -body {
    list [expr {[usrail::beh::source beh_a] eq [file join $dir veriloga behdemo.va]}] \
        [expr {[usrail::beh::source beh_b] eq [usrail::beh::source beh_a]}] \
        [expr {[usrail::beh::param_file beh_b ss85] eq [file join $dir veriloga params beh_b ss85.spice]}]
} -cleanup beh_done -result {1 1 1}

test beh-paths-2 {a folder without its model is a one-line failure naming the file} -setup {
    set dir [beh_fixture]
    file delete [file join $dir veriloga behdemo.va]
} -body {
    lassign [beh_fails {usrail::beh::source beh_a}] ec msg one
    list $ec [string match "usrail: cell beh_a has no behavioural model */behdemo/veriloga/behdemo.va" $msg] $one
} -cleanup beh_done -result {USRAIL 1 1}

# ---- the calibration line ------------------------------------------------------------------

test beh-read-1 {a parameter file's calibration line is read as a dict} -setup {
    beh_fixture
} -body {
    set cal [usrail::beh::read_calibration [beh_params beh_a tt27 {fitted_on F1 model M1}]]
    list [dict get $cal cell] [dict get $cal corner] [dict get $cal fitted_on] [dict get $cal model]
} -cleanup beh_done -result {beh_a tt27 F1 M1}

test beh-read-2 {a parameter file without the calibration line is refused, in one line} -setup {
    beh_fixture
} -body {
    set path [beh_params beh_a tt27]
    beh_edit $path "* usrail calibration:" "* usrail calibrated:"
    lassign [beh_fails {usrail::beh::read_calibration $path}] ec msg one
    list $ec [string match "usrail: behavioural parameter file */beh_a/tt27.spice has no '\\* usrail calibration: {...}' line*" $msg] $one
} -cleanup beh_done -result {USRAIL 1 1}

test beh-read-3 {a garbled calibration line is refused, in one line: an open brace, a key without its value, a key missing} -setup {
    beh_fixture
} -body {
    set path [beh_params beh_a tt27 {fitted_on F1 model M1}]
    set out {}
    foreach {from to} {
        "model M1\}" "model M1"
        "model M1\}" "model\}"
        " model M1\}" "\}"
    } {
        set good [usrail::read_text $path]
        beh_edit $path $from $to
        lassign [beh_fails {usrail::beh::read_calibration $path}] ec msg one
        lappend out [list $ec [string match "usrail: behavioural parameter file */beh_a/tt27.spice: garbled calibration line*" $msg] $one]
        usrail::write_text $path $good
    }
    set out
} -cleanup beh_done -result {{USRAIL 1 1} {USRAIL 1 1} {USRAIL 1 1}}

test beh-read-4 {a parameter file that is not there is refused, in one line} -setup {
    beh_fixture
} -body {
    lassign [beh_fails {usrail::beh::read_calibration [usrail::beh::param_file beh_a ss85]}] ec msg one
    list $ec [string match "usrail: no behavioural parameter file */beh_a/ss85.spice" $msg] $one
} -cleanup beh_done -result {USRAIL 1 1}

test beh-netlist-1 {the view's netlist at a corner is its parameter file; none there says to calibrate} -setup {
    beh_fixture
} -body {
    set info [usrail::cell::load beh_a]
    set path [beh_params beh_a tt27]
    lassign [beh_fails {usrail::beh::netlist $info ss85}] ec msg one
    list [expr {[usrail::beh::netlist $info tt27] eq $path}] $ec \
        [string match "usrail: no behavioural parameters for beh_a at ss85 (*/veriloga/params/beh_a/ss85.spice): run 'usrail calibrate behdemo'" $msg] $one
} -cleanup beh_done -result {1 USRAIL 1 1}

# ---- drift -----------------------------------------------------------------------------------

proc beh_drift {cell cname} {
    return [usrail::beh::drift [usrail::cell::load $cell] $cname [usrail::spec::corner [beh_spec] $cname]]
}

test beh-drift-1 {parameters fitted on the transistor view and model as they are: no drift, at either corner} -setup {
    beh_fixture
} -body {
    beh_params beh_a tt27
    beh_params beh_a ss85
    list [beh_drift beh_a tt27] [beh_drift beh_a ss85]
} -cleanup beh_done -result {{} {}}

test beh-drift-2 {the transistor netlist edited after the fit (a planted resistor): the parameters drifted, at every corner} -setup {
    set dir [beh_fixture]
    beh_params beh_a tt27
    beh_params beh_a ss85
} -body {
    beh_edit [file join $dir netlist behdemo.spice] "R1 VDD VSS @leak_r@" "R1 VDD VSS @leak_r@\nR2 VDD VSS 1e12"
    list [beh_drift beh_a tt27] [string match "behavioural parameters of ss85 were fitted on another transistor view*" [beh_drift beh_a ss85]]
} -cleanup beh_done -result {{behavioural parameters of tt27 were fitted on another transistor view (netlist, layout or parameters changed since the calibration): rerun 'usrail calibrate behdemo'} 1}

test beh-drift-3 {the model source edited after the fit: the parameters were fitted for another model} -setup {
    set dir [beh_fixture]
    beh_params beh_a tt27
} -body {
    beh_edit [file join $dir veriloga behdemo.va] "ileak * V(VDD, VSS) / vref" "2 * ileak * V(VDD, VSS) / vref"
    beh_drift beh_a tt27
} -cleanup beh_done -result {behavioural parameters of tt27 were fitted for another model source (behdemo.va changed since the calibration): rerun 'usrail calibrate behdemo'}

test beh-drift-4 {a cell parameter changed, another corner's or variant's file in place, a file gone: each a drift with its reason} -setup {
    set dir [beh_fixture]
    beh_params beh_a tt27
    beh_params beh_b tt27
} -body {
    set out {}
    beh_edit [file join $dir cell.tcl] "param leak_r 6e9" "param leak_r 5e9"
    lappend out [string match "*of tt27 were fitted on another transistor view*" [beh_drift beh_a tt27]]
    beh_edit [file join $dir cell.tcl] "param leak_r 5e9" "param leak_r 6e9"
    file copy -force [beh_params beh_a ss85] [usrail::beh::param_file beh_a tt27]
    lappend out [beh_drift beh_a tt27]
    lappend out [beh_drift beh_b tt27]
    file delete [usrail::beh::param_file beh_b tt27]
    lappend out [string match "behavioural parameters of tt27 cannot be checked: no behavioural parameter file */beh_b/tt27.spice" [beh_drift beh_b tt27]]
} -cleanup beh_done -result {1 {behavioural parameters of tt27 were fitted for beh_a at ss85, not beh_a at tt27: rerun 'usrail calibrate behdemo'} {} 1}

# ---- the model compiled ----------------------------------------------------------------------

test beh-osdi-1 {the model compiles to .osdi in the build folder, once per process and source; an edited source compiles again} -setup {
    set dir [beh_fixture]
    set b [scratch beh build_osdi]
} -body {
    with_build $b {
        set osdi [usrail::beh::osdi beh_a]
        set first [list [expr {$osdi eq [file normalize [file join $b beh_a veriloga behdemo.osdi]]}] [file exists $osdi] \
            [file exists [file join $b beh_a veriloga run.out]]]
        file delete [file join $b beh_a veriloga run.out]
        set again [list [expr {[usrail::beh::osdi beh_a] eq $osdi}] [file exists [file join $b beh_a veriloga run.out]]]
        beh_edit [file join $dir veriloga behdemo.va] "// behdemo_beh" "// edited: behdemo_beh"
        usrail::beh::osdi beh_a
        list $first $again [file exists [file join $b beh_a veriloga run.out]] \
            [llength [glob -nocomplain -directory [file join $dir veriloga] *.osdi]]
    }
} -cleanup beh_done -result {{1 1 1} {1 0} 1 0}

test beh-osdi-2 {a model that does not compile is a one-line failure naming OpenVAF's first error} -setup {
    set dir [beh_fixture]
    set b [scratch beh build_osdi_bad]
} -body {
    beh_edit [file join $dir veriloga behdemo.va] "endmodule" ""
    with_build $b { lassign [beh_fails {usrail::beh::osdi beh_a}] ec msg one }
    list $ec [string match "usrail: openvaf could not compile */behdemo.va: error: * (see */beh_a/veriloga/run.out)" $msg] \
        [regexp {\x1b} $msg] $one
} -cleanup beh_done -result {USRAIL 1 0 1}

test beh-osdi-3 {no openvaf on the PATH is a one-line failure too} -setup {
    set dir [beh_fixture]
    set b [scratch beh build_osdi_none]
    set path $::env(PATH)
    # a source this process has not compiled yet
    beh_edit [file join $dir veriloga behdemo.va] "// behdemo_beh" "// no openvaf: behdemo_beh"
} -body {
    set ::env(PATH) /nonexistent
    with_build $b { lassign [beh_fails {usrail::beh::osdi beh_a}] ec msg one }
    list $ec [string match "usrail: openvaf could not compile */behdemo.va: cannot start openvaf *" $msg] $one
} -cleanup {
    set ::env(PATH) $path
    beh_done
} -result {USRAIL 1 1}

# ---- runs of the view ----------------------------------------------------------------------------

test beh-sim-missing {a corner without its parameter file: usrail sim refuses in one line, saying what to run} -setup {
    beh_fixture
    set b [scratch beh build_missing]
} -body {
    beh_params beh_a tt27
    with_build $b {
        lassign [beh_fails {usrail::flow::cmd_sim [beh_spec] [usrail::cell::load beh_a] [beh_opts]}] ec msg one
    }
    list $ec $one [string match "usrail: no behavioural parameters for beh_a at ss85 (*/params/beh_a/ss85.spice): run 'usrail calibrate behdemo'" $msg] \
        [file exists [file join $b beh_a sim behavioural bench_leakage ss85]]
} -cleanup beh_done -result {USRAIL 1 1 0}

test beh-sim-1 {the view runs the bench on each corner's parameter file with the compiled model, plans no mismatch runs, and records what it read} -setup {
    beh_fixture
    set b [scratch beh build_sim]
} -body {
    beh_params beh_a tt27 {} "ileak=2e-10"
    beh_params beh_a ss85 {} "ileak=3e-10"
    set spec [beh_spec]
    set info [usrail::cell::load beh_a]
    with_build $b {
        set code [beh_capture {usrail::flow::cmd_sim $spec $info [beh_opts]} said]
        set run [file join $b beh_a sim behavioural bench_leakage tt27]
        set figs [usrail::report::collect beh_a]
        set values [lmap f $figs {list [dict get $f corner] [format %.3g [dict get $f value]] [dict get $f view] [dict get $f mc]}]
        set keys [lsort [dict keys [dict get [lindex $figs 0] inputs]]]
        set want [lsort [concat [dict get $usrail::inputs::kinds sim_behavioural] tool:ngspice tool:openvaf]]
        usrail::inputs::forget
        set fresh [lmap f $figs {usrail::inputs::changed $spec $info $f}]
        # the model loaded after the kit's settings, from the build folder
        set init [split [string trim [usrail::read_text [file join $run .spiceinit]]] \n]
        set osdi [lindex [lindex $init end] 1]
        set dut [expr {[usrail::read_text [file join $run dut.spice]] eq [usrail::read_text [usrail::beh::param_file beh_a tt27]]}]
        # the parameter file edited after the run: its figure is stale, naming the netlist
        beh_edit [usrail::beh::param_file beh_a tt27] "ileak=2e-10" "ileak=2.5e-10"
        usrail::inputs::forget
        set after [usrail::inputs::changed $spec $info [lindex [usrail::report::where $figs corner tt27] 0]]
        list $code [lsort $values] [expr {$keys eq $want}] $fresh [lindex $init end 0] \
            [string match "$b/beh_a/veriloga/behdemo.osdi" $osdi] $dut \
            [file exists [file join $b beh_a mc]] $after
    }
} -cleanup beh_done -result {0 {{ss85 3e-10 behavioural {}} {tt27 2e-10 behavioural {}}} 1 {{} {}} osdi 1 1 0 netlist}

test beh-sim-2 {a misspelt model parameter (ngspice ignores it, runs on the default) fails the run, naming it} -setup {
    beh_fixture
    set b [scratch beh build_misspelt]
} -body {
    beh_params beh_a tt27 {} "ileek=2e-10"
    beh_params beh_a ss85
    with_build $b {
        lassign [beh_capture {beh_fails {usrail::flow::cmd_sim [beh_spec] [usrail::cell::load beh_a] [beh_opts]}} said] ec msg one
    }
    list $ec $one [string match "usrail: sim beh_a behavioural: 1 run(s) failed: behavioural/bench_leakage/tt27: unrecognized parameter (ileek) - ignored" $msg]
} -cleanup beh_done -result {USRAIL 1 1}

# ---- the check: drift fails the line and the match that reads it ----------------------------

# Figures of leak for a cell, as runs would leave them: both transistor views (mismatch
# runs at ss85) and the behavioural view, within 10 % of the extracted figures. Each
# records the cell's parameters as its input.
proc beh_figures {cell} {
    set in [dict create params [usrail::inputs::params [usrail::cell::load $cell]]]
    set figs {}
    foreach {view c v} {schematic tt27 1e-10 schematic ss85 2e-10 extracted tt27 1.1e-10 extracted ss85 2.2e-10
            behavioural tt27 1.05e-10 behavioural ss85 2.1e-10} {
        lappend figs [usrail::figure leak $v view $view corner $c]
    }
    foreach view {schematic extracted} {
        foreach run {1 2} { lappend figs [usrail::figure leak [expr {2e-10 + $run * 1e-11}] view $view corner ss85 mc $run] }
    }
    usrail::write_figures [usrail::build_dir $cell sim] $figs $in
}

proc beh_judged {spec cell} {
    lassign [usrail::report::freshness $spec $cell [usrail::report::collect $cell]] fresh stale
    return [usrail::report::judge_cell $spec $cell $fresh $stale]
}

test beh-check-1 {a drifted behavioural figure FAILs its line and the matches that read it, with one reason; its undrifted twin passes; no behavioural mm line} -setup {
    beh_fixture
    set b [scratch beh build_check]
} -body {
    foreach cell {beh_a beh_b} { foreach c {tt27 ss85} { beh_params $cell $c } }
    # beh_b's tt27 parameters were fitted on another transistor view
    beh_params beh_b tt27 {fitted_on 0000}
    set spec [beh_spec]
    with_build $b {
        beh_figures beh_a
        beh_figures beh_b
        set a [beh_judged $spec beh_a]
        set j [beh_judged $spec beh_b]
        set code [beh_capture {usrail::report::check $spec {beh_a beh_b}} text]
    }
    set reason "behavioural parameters of tt27 were fitted on another transistor view (netlist, layout or parameters changed since the calibration): rerun 'usrail calibrate behdemo'"
    list [lmap k {{leak behavioural} {match -} {match_s -}} {dict get $a $k status}] \
        [lmap k {{leak behavioural} {match -} {match_s -}} {dict get $j $k status}] \
        [lsort -unique [lmap k {{leak behavioural} {match -} {match_s -}} {expr {[dict get $j $k why] eq $reason}}]] \
        [lsort [lmap k [dict keys $j] {expr {[string match "* mm" [lindex $k 1]] ? [lindex $k 1] : [continue]}}]] \
        [dict get $j {leak schematic} status] [dict get $j {leak extracted} status] \
        $code [regexp -line {behavioural mm} $text] \
        [expr {[string first "\n  match  \[beh_b\]  FAIL: $reason\n" $text] >= 0}] \
        [regexp {match  \[beh_a\]} $text] [regexp -line {^leak\s+behavioural\s.*\s0\.105\s+0\.21\s.*FAIL$} $text]
} -cleanup beh_done -result {{PASS PASS pass} {FAIL FAIL fail} 1 {{extracted mm} {schematic mm}} PASS PASS 0 0 1 0 1}

test beh-check-2 {the transistor netlist edited after a calibration that passed: the behavioural rows FAIL naming both corners, never merely stale} -setup {
    set dir [beh_fixture]
    set b [scratch beh build_check_edit]
} -body {
    foreach c {tt27 ss85} { beh_params beh_a $c }
    set spec [beh_spec]
    with_build $b {
        beh_figures beh_a
        set before [beh_judged $spec beh_a]
        beh_edit [file join $dir netlist behdemo.spice] "R1 VDD VSS @leak_r@" "R1 VDD VSS @leak_r@\nR2 VDD VSS 1e12"
        set after [beh_judged $spec beh_a]
    }
    list [dict get $before {match -} status] [dict get $after {leak behavioural} status] \
        [dict get $after {match -} status] [dict get $after {match -} why] \
        [llength [dict get $after {leak behavioural} stale]]
} -cleanup beh_done -result {PASS FAIL FAIL {behavioural parameters of ss85, tt27 were fitted on another transistor view (netlist, layout or parameters changed since the calibration): rerun 'usrail calibrate behdemo'} 0}
