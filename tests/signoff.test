# The rclamp sign-off itself, end to end, and each way the tool must refuse a bad result.

set ::signoff_log [file join $::repo build signoff.out]

test signoff-1 {usrail signoff rclamp runs every step and exits 0 before release} -body {
    lassign [usrail_cli signoff rclamp] code out
    usrail::write_text $::signoff_log $out
    if {$code != 0} { puts $out }
    set code
} -result 0

proc signoff_has {pattern} {
    return [regexp -line -- $pattern [usrail::read_text $::signoff_log]]
}

test signoff-drc {DRC of the full deck is 0} -body {
    signoff_has {^DRC of rclamp: 0 errors \(drc\(full\), flattened\)$}
} -result 1

test signoff-lvs {LVS matches uniquely with sizes} -body {
    signoff_has {^LVS of rclamp: circuits match uniquely, no property errors$}
} -result 1

test signoff-guardring {the guard-ring check passes} -body {
    signoff_has {^guard-ring check of rclamp: GUARDRING PASS}
} -result 1

test signoff-faults {every planted fault is caught by its own check} -body {
    list [signoff_has {^fault spacing -> drc: caught}] [signoff_has {^fault width -> lvs: caught}] \
         [signoff_has {^fault guardring -> guardring: caught}] \
         [signoff_has {^fault ringgap -> guardring: caught}] [signoff_has {^faults rclamp: 4 of 4 caught$}]
} -result {1 1 1 1 1}

test signoff-figures {every rclamp row that has a bench got a figure at every corner and view} -body {
    set spec [usrail::spec::load]
    set judged [usrail::report::judge_cell $spec rclamp [usrail::report::collect rclamp]]
    set gaps {}
    dict for {key j} $judged {
        set bench [dict get $spec rows [lindex $key 0] bench]
        if {$bench eq "none"} { continue }
        if {[dict get $j status] eq "UNMET" || [llength [dict get $j missing]]} { lappend gaps $key }
    }
    set gaps
} -result {}

test signoff-area {the area figure is the layout's bounding box, non-zero} -body {
    set f [lindex [usrail::read_figures [usrail::build_dir rclamp layout result.tcl]] 0]
    list [dict get $f row] [expr {[dict get $f value] > 0 && [dict get $f value] < 1}]
} -result {area_total 1}

# Each check must stop the tool with a one-line reason. The runs go to a scratch build so
# the sign-off figures above stay as they are.
proc scratch_build {name} {
    set dir [file join $::repo build test_scratch $name]
    file delete -force $dir
    return $dir
}

foreach {fault step pattern} {
    spacing   drc       {^usrail: DRC of rclamp: [1-9][0-9]* errors}
    width     lvs       {^usrail: LVS of rclamp does not match: .*property errors}
    guardring guardring {^usrail: guard-ring check of rclamp: GUARDRING FAIL}
} {
    test refuse-$step "a $fault fault makes 'usrail $step' exit non-zero" -body {
        set b [scratch_build $fault]
        lassign [usrail_cli_env [list USRAIL_BUILD $b] layout rclamp --fault $fault] code1
        lassign [usrail_cli_env [list USRAIL_BUILD $b] $step rclamp] code2 out
        list $code1 $code2 [regexp -line -- $pattern $out]
    } -result {0 1 1}
}

test refuse-pex-sim {an extracted netlist that does not simulate fails the sim} -body {
    set b [scratch_build pex]
    file mkdir [file join $b rclamp pex]
    file copy [case pex rclamp_broken.pex.spice] [file join $b rclamp pex rclamp.pex.spice]
    lassign [usrail_cli_env [list USRAIL_BUILD $b] sim rclamp --view extracted --corners tt27] code out
    list $code [regexp -line {^usrail: sim rclamp extracted: \d+ run\(s\) failed} $out] \
        [string match *bench_leakage/tt27* $out]
} -result {1 1 1}

test refuse-sim-missing-pex {no extracted netlist: the sim says to run pex first} -body {
    set b [scratch_build nopex]
    usrail_cli_env [list USRAIL_BUILD $b] sim rclamp --view extracted
} -match glob -result {1 {usrail: no extracted netlist */rclamp/pex/rclamp.pex.spice: run 'usrail pex rclamp' first}}
