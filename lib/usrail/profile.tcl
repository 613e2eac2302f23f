# Where a sign-off's time goes, step by step: the tool runs it started (and how many of
# them loaded the models), the CPU those runs used and the wall time. CPU is read from
# the kernel's account of this process's finished children (/proc/self/stat, cutime and
# cstime), so it is what ngspice, Magic, netgen and KLayout really used.

namespace eval usrail::profile {
    variable steps {}
    variable open {}
    # runs started, per tool, since the process began; model loads of ngspice
    variable started {}
    variable loads 0
    variable tick {}
}

# Seconds of CPU used by this process's finished children.
proc usrail::profile::child_cpu {} {
    variable tick
    if {$tick eq ""} {
        if {[catch {exec getconf CLK_TCK} tick] || ![string is integer -strict $tick]} { set tick 100 }
    }
    if {[catch {usrail::read_text /proc/self/stat} stat]} { return 0.0 }
    # the command name (field 2) may hold spaces: count the fields after its ")"
    set rest [string range $stat [expr {[string last ")" $stat] + 2}] end]
    return [expr {([lindex $rest 13] + [lindex $rest 14]) / double($tick)}]
}

# A run begins: counted by its tool; an ngspice run loads the models once, and once more
# at every `reset` of a Monte Carlo loop (runs - 1 of them after the first load).
proc usrail::profile::run_started {cmd {mc_runs 0}} {
    variable started
    variable loads
    set tool [file tail [lindex $cmd 0]]
    dict incr started $tool
    if {$tool eq "ngspice"} { incr loads [expr {max(1, $mc_runs)}] }
}

proc usrail::profile::snapshot {} {
    variable started
    variable loads
    return [dict create wall [clock milliseconds] cpu [child_cpu] runs [tcl::mathop::+ 0 {*}[dict values $started]] loads $loads]
}

proc usrail::profile::begin {step} {
    variable open
    dict set open $step [snapshot]
}

proc usrail::profile::end {step} {
    variable open
    variable steps
    set a [dict get $open $step]
    set b [snapshot]
    set row [dict create wall [expr {([dict get $b wall] - [dict get $a wall]) / 1000.0}] \
        cpu [expr {[dict get $b cpu] - [dict get $a cpu]}] \
        runs [expr {[dict get $b runs] - [dict get $a runs]}] \
        loads [expr {[dict get $b loads] - [dict get $a loads]}]]
    dict set steps $step $row
}

# Runs script as the named step.
proc usrail::profile::step {step script} {
    begin $step
    try { uplevel 1 $script } finally { end $step }
}

proc usrail::profile::table {} {
    variable steps
    set lines [list {step runs {model loads} {CPU s} {wall s} {CPU/wall}}]
    set total [dict create runs 0 loads 0 cpu 0.0 wall 0.0]
    dict for {step r} $steps {
        lappend lines [row_cells $step $r]
        foreach k {runs loads cpu wall} { dict set total $k [expr {[dict get $total $k] + [dict get $r $k]}] }
    }
    lappend lines [row_cells total $total]
    return [usrail::report::format_table $lines]
}

proc usrail::profile::row_cells {step r} {
    set wall [dict get $r wall]
    return [list $step [dict get $r runs] [dict get $r loads] [format %.1f [dict get $r cpu]] \
        [format %.1f $wall] [expr {$wall > 0 ? [format %.2f [expr {[dict get $r cpu] / $wall}]] : "-"}]]
}
