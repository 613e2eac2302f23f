# ngspice benches: one run folder per (view, bench run, corner), one thread per run.
# A bench is a template cells/CELL/bench/NAME.spice. Its header line
# "* usrail measures: NAME ..." lists what it measures; the spec's rows name the
# measurement they take and the conditions (@vdd@, @crail@, ...) the template is fed.

namespace eval usrail::ngspice {}

proc usrail::ngspice::measures {bench_file} {
    foreach line [split [usrail::read_text $bench_file] \n] {
        if {[regexp {^\*\s*usrail measures:\s*(.+)$} $line -> names]} { return [string trim $names] }
    }
    usrail::fail "bench $bench_file has no '* usrail measures: NAME ...' header line"
}

proc usrail::ngspice::bench_file {cell bench} {
    set f [file join [usrail::cell::dir $cell] bench $bench.spice]
    if {![file exists $f]} {
        usrail::fail "cell $cell has no bench '$bench' (known: [join [usrail::cell::benches $cell] {, }])"
    }
    return $f
}

# Every row a bench run feeds must take a measurement the bench makes.
proc usrail::ngspice::check_feeds {cell bench feeds} {
    set have [measures [bench_file $cell $bench]]
    foreach {row m} $feeds {
        if {$m ni $have} { usrail::fail "row $row takes '$m' from $bench, which measures only: $have" }
    }
}

# The template with its conditions filled in, and @cell@ with the cell's name (its
# subcircuit); a condition it needs but nobody gives is an error naming it.
proc usrail::ngspice::render {cell bench conditions} {
    set file [bench_file $cell $bench]
    set map [list @cell@ $cell]
    dict for {name value} $conditions { lappend map @$name@ $value }
    set text [string map $map [usrail::read_text $file]]
    if {[regexp {@[A-Za-z0-9_]+@} $text left]} {
        usrail::fail "bench $file: no condition for $left in the spec"
    }
    return $text
}

# Monte Carlo in one process: the template's .control body runs `runs` times in a
# repeat loop, each run marked on the output. `setseed` then `reset` makes the loop
# repeatable; each `reset` draws new mismatch, so the runs differ from one another.
proc usrail::ngspice::mc_wrap {text runs seed} {
    if {![regexp {(?s)^(.*?\n)\.control\n(.*?)\n\.endc\n(.*)$} $text -> head body tail]} {
        usrail::fail "bench has no .control ... .endc block to repeat for Monte Carlo"
    }
    return [string cat $head ".control\nset num_threads=1\nsetseed $seed\nreset\n" \
        "let usrail_run = 0\nrepeat $runs\nlet usrail_run = usrail_run + 1\n" \
        "echo usrail_run = \$&usrail_run\n" $body "\nreset\nend\n.endc\n" $tail]
}

# Writes a run folder and returns its job dict. mc is {} or {runs R seed S first F part P}.
# The behavioural view's compiled model is loaded by the run folder's .spiceinit, after
# the kit's settings: its parameter file is then a DUT like any other, and every view
# runs the same bench template.
proc usrail::ngspice::prepare {dir cell bench conditions view corner_name corner netlist feeds {mc {}}} {
    usrail::fresh_dir $dir
    set spinit [usrail::read_text [usrail::kit::get spinit]]
    set init "$spinit\nset num_threads=1\n"
    if {$view eq "behavioural"} { append init "osdi [usrail::beh::osdi $cell]\n" }
    usrail::write_text [file join $dir .spiceinit] $init
    set mm [expr {[llength $mc] > 0}]
    usrail::write_text [file join $dir corner.lib] [usrail::corner::model_section $corner $mm]
    usrail::write_text [file join $dir dut.spice] \
        [usrail::corner::apply_tempco [usrail::read_text $netlist] $corner]
    usrail::write_text [file join $dir setup.spice] [join [list \
        "* usrail setup: $cell $view at $corner_name ($corner) from $netlist" \
        ".include corner.lib" \
        ".temp [dict get $corner temp]" \
        "* KLU: the extracted netlist (thousands of R and C) solves over ten times faster" \
        ".option klu" \
        ".include dut.spice"] \n]\n
    set text [render $cell $bench $conditions]
    if {$mm} { set text [mc_wrap $text [dict get $mc runs] [dict get $mc seed]] }
    usrail::write_text [file join $dir bench.spice] $text
    set name "$view/[file tail [file dirname $dir]]/$corner_name"
    if {$mm} { set name "$view/[file tail [file dirname [file dirname $dir]]]/$corner_name/[file tail $dir]" }
    return [dict create name $name dir $dir \
        cmd [list ngspice -b bench.spice] view $view corner $corner_name feeds $feeds mc $mc]
}

# Lines that name a failure. ngspice reports each operating-point method that gives up
# ("Dynamic gmin stepping failed", "gmin step failed", "source stepping failed") and
# then tries the next one: such a line is a warning the run recovered from when the
# analysis goes on to give its figures. A failed analysis still shows as a problem: its
# abort or error line, and the figures it never printed.
proc usrail::ngspice::is_recovered {line} {
    return [regexp -nocase {\m(gmin|source) step(ping)? failed\M|\mlast gmin step failed\M} $line]
}

# ngspice only warns on a model parameter it does not know ("unrecognized parameter
# (cdett) - ignored") and runs on that parameter's default: a misspelled parameter of a
# calibrated model would go unseen. It is a problem in every view.
proc usrail::ngspice::is_problem {line} {
    if {[is_recovered $line]} { return 0 }
    if {[regexp -nocase {\munrecognized parameter\M} $line]} { return 1 }
    return [regexp -nocase {^\s*error\M|\mfailed\M|fatal|aborted|interrupted|timestep too small|iteration limit} $line]
}

# Figures from one finished run: {figures {MEASURE VALUE} problems {..} note TEXT
# notes {MEASURE TEXT}}.
# A crash, an ngspice error, a failed .meas or a missing figure is a problem naming the
# run; ngspice's own exit code is not trusted.
# A bench may say what one figure is, on a line "usrail note MEASURE: TEXT" (a search
# that found no passing value, a duration still running at the end of the run, a run
# stopped by its guard where the stop is the search's own failure): that note is the
# figure's, in place of the run's; "lower bound" in it marks the figure '*'.
proc usrail::ngspice::parse {output wanted} {
    set problems {}
    set figures {}
    set notes {}
    set note ""
    set recovered 0
    set optran 0
    # the runaway guard ends a transient with "tran simulation interrupted": that is the
    # guard's own stop when its condition fired, a stop for any other reason otherwise
    set guard [regexp {condition met:\s*stop\s+when} $output]
    # the step bound (`stop after N` accepted timepoints) ends a run that crawls on at
    # ever smaller steps: it has not finished, so it gives no figure. A search deck that
    # says so takes only a value whose transient ran its whole window as a pass: there a
    # stopped transient is that value's failure
    set search [regexp -line {^usrail search: a transient stopped short of its window is a failure of its value\s*$} $output]
    if {[regexp {condition met:\s*stop\s+after\s+(\d+)} $output -> steps]} {
        if {$search} {
            set guard 1
            set note "a transient stopped at its step bound of $steps timepoints counts as a failure of the search"
        } else {
            lappend problems "stopped at its step bound of $steps timepoints: the transient did not finish"
        }
    }
    # the same for a transient the search's value aborts ("Timestep too small" near the
    # devices' runaway, then ngspice's batch-mode lines about the aborted analysis)
    set aborted_search [expr {$search && [regexp -line {^\s*tran simulation\(s\) aborted\s*$} $output]}]
    if {$aborted_search} {
        set note [string trim "$note; a transient aborted (timestep too small) counts as a failure of the search" "; "]
    }
    foreach line [split $output \n] {
        if {$aborted_search && [regexp {Timestep too small|^\s*tran simulation\(s\) aborted|^Error: incomplete or empty netlist|^\s*or no "\.plot"|^\s*no simulations run} $line]} {
            continue
        }
        if {[string match "*Transient op finished successfully*" $line]} { set optran 1 }
        if {$guard && [regexp {^\s*tran simulation interrupted\s*$} $line]} { continue }
        if {[regexp {^\s*usrail note ([A-Za-z_][A-Za-z0-9_]*):\s*(.*?)\s*$} $line -> name text]} {
            # a bench's word on its figure, never a problem line
            if {$name in $wanted} { dict set notes $name $text }
            continue
        }
        if {[is_problem $line]} { lappend problems [string trim $line] }
        if {[is_recovered $line]} { incr recovered }
        if {[regexp {condition met:\s*stop\s+when} $line]} {
            set note "stopped by runaway guard: lower bound"
        }
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)} $line -> name value]} {
            if {$name in $wanted} { dict set figures $name $value }
        }
    }
    foreach m $wanted {
        if {![dict exists $figures $m]} { lappend problems "figure $m missing" }
    }
    if {$recovered && ![llength $problems]} {
        set how [expr {$optran ? "by ngspice's transient operating point" : "by a later method"}]
        set note [string trim "$note; operating point found $how after $recovered stepping warning(s)" "; "]
    }
    # ngspice exits 1 after an aborted analysis, and may after one a `stop` condition
    # interrupted: the same deck of the MOS detector's pulse search at ff85, its 2.5 A
    # transient stopped by the 3.6 V guard or the step bound, exited 1 in one run and 0
    # in the next. In a search each is that value's failure, so either code stands there
    set stopped_search [expr {$search && ($guard || $aborted_search)}]
    return [dict create figures $figures problems $problems note $note notes $notes \
        exit_ok [expr {$stopped_search ? {0 1} : {0}}]]
}

# The note of one figure of a parsed run: its own, else the run's.
proc usrail::ngspice::figure_note {parsed measure} {
    if {[dict exists $parsed notes $measure]} { return [dict get $parsed notes $measure] }
    return [dict get $parsed note]
}

# A Monte Carlo run's output, split at its run marks: {runs {{figures..} ..} problems {..}}.
# Every run must give every figure, and the count must be the one asked for.
proc usrail::ngspice::parse_mc {output wanted runs} {
    set chunks [regexp -all -inline -indices -line {^usrail_run = (\d+)\s*$} $output]
    set starts {}
    foreach {whole num} $chunks { lappend starts [lindex $whole 1] }
    set problems {}
    set results {}
    set head [string range $output 0 [expr {[llength $starts] ? [lindex $starts 0] : "end"}]]
    foreach line [split $head \n] { if {[is_problem $line]} { lappend problems [string trim $line] } }
    for {set i 0} {$i < [llength $starts]} {incr i} {
        set from [lindex $starts $i]
        set to [expr {$i + 1 < [llength $starts] ? [lindex $starts $i+1] : "end"}]
        set r [parse [string range $output $from $to] $wanted]
        foreach p [dict get $r problems] { lappend problems "run [expr {$i + 1}]: $p" }
        lappend results [dict get $r figures]
    }
    if {[llength $results] != $runs} {
        lappend problems "[llength $results] of $runs Monte Carlo runs came out"
    }
    return [dict create runs $results problems $problems]
}
