# Runs that clean up after themselves: an interrupt ends every child, an unwritable build
# folder is a one-line reason, the test runner always ends with its tally.

# The processes whose working folder lies under dir (run folders of that build).
proc procs_under {dir} {
    set out {}
    foreach p [glob -nocomplain -directory /proc {[0-9]*}] {
        if {[catch {file readlink [file join $p cwd]} cwd]} { continue }
        if {[string match $dir/* $cwd]} { lappend out [file tail $p] }
    }
    return $out
}

test runs-interrupt {Ctrl-C (SIGINT to usrail) ends the tool and every ngspice it started} -body {
    set build [scratch runs interrupt]
    set chan [open |[list env USRAIL_BUILD=$build [file join $::repo bin usrail] sim rclamp_mim --mc-runs 40 --jobs 2 2>@1] r]
    set pid [lindex [pid $chan] end]
    # wait, by count of polls, until ngspice runs are going in the build folder
    set running {}
    for {set i 0} {$i < 400 && [llength $running] < 2} {incr i} {
        after 50
        set running [procs_under $build]
    }
    exec kill -INT $pid
    set out [read $chan]
    set code 0
    if {[catch {close $chan} msg opts]} { set code [lindex [dict get $opts -errorcode] 2] }
    list [expr {[llength $running] >= 2}] $code [procs_under $build] \
        [regexp -line {^usrail: interrupted: the tool and every run it started were ended$} $out]
} -result {1 130 {} 1}

foreach {name build} {
    file_in_way {FILE/build}
    proc_fs     {/proc/usrail_build}
} {
    test runs-unwritable-$name "a build folder that cannot be written ($name) is a one-line reason, exit 1" -body {
        set file [file join [scratch runs unwritable] afile]
        usrail::write_text $file "a file where the build folder should go\n"
        set b [string map [list FILE $file] $build]
        lassign [usrail_cli_env [list USRAIL_BUILD $b] layout rclamp_mim] code out
        list $code [llength [split [string trim $out] \n]] \
            [string match "usrail: cannot write the build folder $b/rclamp_mim/layout: * (set USRAIL_BUILD to a folder you can write)" $out]
    } -result {1 1 1}
}

test runs-tally {the test runner prints its tally last even when it cannot start} -body {
    set code 0
    if {[catch {exec env USRAIL_BUILD=/proc/usrail_tests USRAIL_TESTS=none tclsh [file join $::tests_dir all.tcl] 2>@1} out opts]} {
        set code [lindex [dict get $opts -errorcode] 2]
    }
    regsub {\n?child process exited abnormally$} $out {} out
    list $code [lindex [split [string trim $out] \n] end]
} -result {1 {0 passed, 1 failed}}

test runs-tally-empty {a run that selects no test file fails: zero passed is not a pass} -body {
    set code 0
    if {[catch {exec env USRAIL_BUILD=[scratch runs empty] USRAIL_TESTS=none tclsh [file join $::tests_dir all.tcl] 2>@1} out opts]} {
        set code [lindex [dict get $opts -errorcode] 2]
    }
    regsub {\n?child process exited abnormally$} $out {} out
    list $code [lindex [split [string trim $out] \n] end]
} -result {1 {0 passed, 0 failed}}

# The sign-off's profile: CPU read from the kernel's account of finished children.
test runs-profile {a step's CPU is its children's, counted once they finish; runs and model loads are counted} -body {
    set usrail::profile::steps {}
    usrail::profile::step burn {
        exec sh -c {i=0; while [ $i -lt 300000 ]; do i=$((i+1)); done}
        usrail::profile::run_started {ngspice -b bench.spice} 5
        usrail::profile::run_started {magic -dnull}
    }
    set r [dict get $usrail::profile::steps burn]
    set lines [split [string trim [usrail::profile::table]] \n]
    list [expr {[dict get $r cpu] > 0.05}] [expr {[dict get $r cpu] <= [dict get $r wall] + 0.05}] \
        [dict get $r runs] [dict get $r loads] [lindex $lines 0] [lindex [lindex $lines end] 0]
} -result {1 1 2 5 {step   runs  model loads  CPU s  wall s  CPU/wall} total}
