# The behavioural view (issue 11): a cell folder's Verilog-A model,
# cells/FOLDER/veriloga/FOLDER.va, compiled by OpenVAF and loaded by ngspice, with its
# parameters fitted per cell and corner by `usrail calibrate` from transistor sweeps of the
# extracted netlist. Each fit is a committed netlist, the view's DUT at that corner:
#   cells/FOLDER/veriloga/params/CELL/CORNER.spice
#     * usrail calibration: {cell CELL corner CORNER fitted_on PRINT model PRINT}
#     .model ... / .subckt CELL VDD VSS ... .ends
# fitted_on is usrail::inputs::transistor_print of what the fit was made on, model the
# file_print of the .va it was made for: a fit whose transistor view or model moved since
# has drifted, and the check fails its figures (lib/usrail/report.tcl, freshness).

namespace eval usrail::beh {
    # .osdi files compiled in this process: {OUT SOURCE-PRINT} -> OUT
    variable compiled {}
    # what a calibration line must hold
    variable calibration_keys {cell corner fitted_on model}
}

proc usrail::beh::dir {cell} {
    return [file join [usrail::cell::dir $cell] veriloga]
}

# The folder's Verilog-A source (one model for every variant of the folder).
proc usrail::beh::source {cell} {
    set src [file join [dir $cell] [file tail [usrail::cell::dir $cell]].va]
    if {![file readable $src]} { usrail::fail "cell $cell has no behavioural model $src" }
    return $src
}

# The model compiled to .osdi in build/CELL/veriloga/ (its output in run.out), once per
# process and source; never into the repository. ngspice loads it by absolute path.
proc usrail::beh::osdi {cell} {
    variable compiled
    set src [source $cell]
    set run [usrail::build_dir $cell veriloga]
    set out [file normalize [file join $run [file rootname [file tail $src]].osdi]]
    set key [list $out [usrail::inputs::file_print $src]]
    if {[dict exists $compiled $key] && [file exists $out]} { return $out }
    usrail::fresh_dir $run
    # generic CPU: the host's default would tie the .osdi to this machine's instruction set
    if {[catch {usrail::jobs::run_one "openvaf $cell" $run [list openvaf --target_cpu generic $src -o $out]} got]} {
        usrail::fail "openvaf could not compile $src: [plain $got]"
    }
    lassign $got code text
    set error [compile_error $text]
    if {$code != 0 || $error ne "" || ![file exists $out]} {
        if {$error eq ""} { set error "exit code $code[expr {[file exists $out] ? {} : {, no .osdi written}}]" }
        usrail::fail "openvaf could not compile $src: $error (see [file join $run run.out])"
    }
    dict set compiled $key $out
    return $out
}

# The first error line of OpenVAF's output, its colour codes removed ("" when none).
proc usrail::beh::compile_error {text} {
    regsub -all {\x1b\[[0-9;]*m} $text {} text
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M} $line]} { return [string trim $line] }
    }
    return ""
}

# A usrail failure's message without its "usrail: " prefix, to be quoted in another.
proc usrail::beh::plain {message} {
    regsub {^usrail: } $message {} message
    return $message
}

proc usrail::beh::param_file {cell corner_name} {
    return [file join [dir $cell] params $cell $corner_name.spice]
}

# The behavioural view's netlist at a corner: its parameter file.
proc usrail::beh::netlist {info corner_name} {
    set cell [dict get $info name]
    set path [param_file $cell $corner_name]
    if {![file exists $path]} {
        usrail::fail "no behavioural parameters for $cell at $corner_name ($path): run 'usrail calibrate [dict get $info folder]'"
    }
    return $path
}

# The dict of a parameter file's "* usrail calibration: {...}" line; a file without one,
# or with one that is not a dict of cell, corner, fitted_on and model, is refused.
proc usrail::beh::read_calibration {path} {
    variable calibration_keys
    if {![file readable $path]} { usrail::fail "no behavioural parameter file $path" }
    foreach line [split [usrail::read_text $path] \n] {
        if {![regexp {^\*\s*usrail calibration:\s*(.*?)\s*$} $line -> text]} { continue }
        # the dict as written, braced ({cell ... model ...}) or bare
        if {![catch {llength $text} n] && $n == 1} { set text [lindex $text 0] }
        if {[catch {dict size $text}] || [llength [lmap k $calibration_keys {expr {[dict exists $text $k] ? [continue] : $k}}]]} {
            usrail::fail "behavioural parameter file $path: garbled calibration line (want {[join [lmap k $calibration_keys {string cat $k " ..."}] { }]}): $line"
        }
        return $text
    }
    usrail::fail "behavioural parameter file $path has no '* usrail calibration: {...}' line: run 'usrail calibrate' to write it"
}

# Whether the parameters of a corner still hold (corner: its dict in the spec): "" when
# the parameter file was fitted for this cell and corner, on the transistor view as it is
# now and for the model source as it is now; else why not, worded to follow "behavioural
# parameters of CORNER" (drift_words). A calibration that cannot be read or checked is a
# cause too: never a silent pass.
proc usrail::beh::drift_cause {info corner_name corner} {
    set cell [dict get $info name]
    set rerun "rerun 'usrail calibrate [dict get $info folder]'"
    if {[catch {
        set cal [read_calibration [param_file $cell $corner_name]]
        set fitted_on [usrail::inputs::transistor_print $info $corner]
        set model [usrail::inputs::file_print [source $cell]]
    } msg]} {
        return "cannot be checked: [plain $msg]"
    }
    if {[dict get $cal cell] ne $cell || [dict get $cal corner] ne $corner_name} {
        return "were fitted for [dict get $cal cell] at [dict get $cal corner], not $cell at $corner_name: $rerun"
    }
    if {[dict get $cal fitted_on] ne $fitted_on} {
        return "were fitted on another transistor view (netlist, layout or parameters changed since the calibration): $rerun"
    }
    if {[dict get $cal model] ne $model} {
        return "were fitted for another model source ([file tail [source $cell]] changed since the calibration): $rerun"
    }
    return ""
}

# "" when the parameters of the corner hold; else the one-line reason.
proc usrail::beh::drift {info corner_name corner} {
    set cause [drift_cause $info $corner_name $corner]
    return [expr {$cause eq "" ? "" : [drift_words [list $corner_name] $cause]}]
}

proc usrail::beh::drift_words {corners cause} {
    return "behavioural parameters of [join $corners {, }] $cause"
}
