# The behavioural view checked with another corner's parameters (issue 11, part 3): the
# check on shared stimuli must fail a model whose parameters were fitted at another
# corner. At ss85, where the transistors' standby leakage differs from ff85's by a factor
# of two, the behavioural leakage and ESD benches run on a DUT built in a scratch folder
# from ff85's parameter file (its .model card under its drop-in subcircuit), at ss85's
# corner and conditions; beh_match_leak, judged against the sign-off's own extracted ss85
# figures, must FAIL (over 10 %), and the same runs on ss85's own parameter file must
# PASS. Everything goes through the tool's code: the runs are planned by
# usrail::flow::sim_jobs (usrail::ngspice::prepare: the compiled model loaded by the run's
# .spiceinit) and run and read by usrail::flow::run_sims; the matches are derived and
# judged by usrail::report::judge_cell (usrail::calc::derive, usrail::report::judge).
# The swapped DUT is judged on its figures alone: `check` would also fail it on its
# calibration record (fitted for ff85, not ss85: tests/beh.test), which is not what this
# file shows.
#
# It reads what the sign-off left: tests/all.tcl runs the files in name order, so this
# one runs after signoff.test (and after the twins), at two corners of CI's short set.
# Nothing is skipped: a missing parameter file, or an extracted figure the sign-off did
# not leave (or left stale), fails the tests, naming it.

namespace eval xc {
    variable cell rclamp_mim
    # the transistors' corner (the benches' corner and conditions, the extracted figures),
    # and the corner whose parameters are swapped in
    variable at ss85
    variable from ff85
    # the rows whose behavioural lines run here, and the matches judged on them
    variable rows {leak_standby rail_peak_v}
    variable matches {beh_match_leak beh_match_vpeak}
    variable runs {}
    variable failure ""
}

# The sign-off's fresh extracted corner figures of the rows at the corners; an error
# naming what is missing or stale.
proc xc::extracted {spec corners} {
    variable cell
    variable rows
    set figs [usrail::report::where [usrail::report::where [usrail::report::collect $cell] view extracted] mc ""]
    set mine [lmap f $figs {expr {[dict get $f row] in $rows && [dict get $f corner] in $corners ? $f : [continue]}}]
    set missing {}
    foreach id $rows {
        foreach c $corners {
            if {![llength [usrail::report::where [usrail::report::where $mine row $id] corner $c]]} { lappend missing "$id at $c" }
        }
    }
    if {[llength $missing]} {
        error "no extracted figure of $cell [join $missing {, }] under [usrail::build_dir $cell sim extracted]: run the sign-off first (tests/signoff.test)"
    }
    lassign [usrail::report::freshness $spec $cell $mine] fresh stale
    if {[llength $stale]} {
        error "the extracted figures of $cell are stale ([join [lmap f $stale {string cat [dict get $f row] " at " [dict get $f corner] ": " [dict get $f stale]}] {; }]): rerun the sign-off"
    }
    return $fresh
}

# The DUT of one run: the parameter file of `card` copied into a scratch folder.
proc xc::dut {card dir} {
    variable cell
    set src [usrail::beh::param_file $cell $card]
    if {![file exists $src]} {
        error "no behavioural parameters of $cell at $card ($src): run 'usrail calibrate [dict get [usrail::cell::load $cell] folder] --corners $card'"
    }
    set path [file join $dir $cell.$card.spice]
    file mkdir $dir
    file copy -force $src $path
    return $path
}

proc xc::same {path corner_name corner} {
    return $path
}

# The behavioural leakage and ESD runs at xc::at on the parameters of `card`, in a
# scratch build; returns their figures (result.tcl lines), or an error naming the runs
# that failed.
proc xc::run_card {spec card} {
    variable cell
    variable at
    variable rows
    set base [scratch xcorner $card]
    with_build $base {
        set dut [dut $card [file join $base dut]]
        set info [usrail::cell::load $cell]
        set jobs [usrail::flow::sim_jobs $spec $info behavioural [usrail::build_dir $cell] \
            [list ::xc::same $dut] [list $at] 0]
        set jobs [lmap j $jobs {
            expr {[llength [lmap {row m} [dict get $j feeds] {expr {$row in $rows ? 1 : [continue]}}]] ? $j : [continue]}
        }]
        set ::usrail::capture 1
        set ::usrail::captured ""
        try {
            set failures [usrail::flow::run_sims $jobs 2]
        } finally {
            set ::usrail::capture 0
        }
        if {[llength $failures]} { error "the behavioural runs on $card's parameters failed: [join $failures { | }]" }
        set figs [usrail::report::collect $cell]
    }
    return [dict create jobs [lmap j $jobs {dict get $j dir}] figs $figs dut $dut]
}

# Both runs, once: {CARD {jobs {..} figs {..} dut PATH judged {..}}}; the matches judged
# at xc::at on the extracted figures and each card's behavioural ones.
proc xc::results {} {
    variable runs
    variable failure
    variable at
    variable from
    variable cell
    if {$failure ne ""} { error $failure }
    if {[dict size $runs]} { return $runs }
    if {[catch {
        set spec [usrail::spec::load]
        set ext [extracted $spec [list $at $from]]
        foreach card [list $from $at] {
            set r [run_card $spec $card]
            set figs [concat [usrail::report::where $ext corner $at] [dict get $r figs]]
            dict set r judged [usrail::report::judge_cell $spec $cell $figs {} [list $at]]
            dict set r ext $ext
            dict set runs $card $r
        }
    } msg]} {
        set failure $msg
        set runs {}
        error $msg
    }
    return $runs
}

# One match of one run: {status FIGURE(%) why}.
proc xc::match {card id} {
    set j [dict get [results] $card judged [list $id -]]
    set f [lindex [dict get $j figs] 0]
    set pct none
    if {$f ne ""} { set pct [format %.3f [dict get $f value]] }
    return [list [dict get $j status] $pct [dict get $j why]]
}

proc xc::figure {figs id view corner} {
    set f [usrail::report::where [usrail::report::where [usrail::report::where $figs row $id] view $view] corner $corner]
    return [expr {[llength $f] ? [dict get [lindex $f 0] value] : "none"}]
}

test xcorner-inputs {the sign-off left fresh extracted figures at both corners, the transistors' leakage differs between them by over 10 %, and both corners' parameter files exist} -body {
    set r [xc::results]
    set ext [dict get $r $xc::at ext]
    set here [xc::figure $ext leak_standby extracted $xc::at]
    set there [xc::figure $ext leak_standby extracted $xc::from]
    puts [format "  extracted leak_standby: %s %.4g nA, %s %.4g nA (%.1f %% apart)" $xc::at [expr {$here * 1e9}] \
        $xc::from [expr {$there * 1e9}] [expr {100 * abs($there - $here) / $here}]]
    list [expr {abs($there - $here) / $here > 0.10}] \
        [lmap c [list $xc::from $xc::at] {file exists [usrail::beh::param_file $xc::cell $c]}]
} -result {1 {1 1}}

test xcorner-dut {the swapped run's DUT is the other corner's model card under the drop-in subcircuit, at this corner's temperature, with the compiled model loaded} -body {
    set r [dict get [xc::results] $xc::from]
    set out {}
    foreach dir [dict get $r jobs] {
        set dut [usrail::read_text [file join $dir dut.spice]]
        set setup [usrail::read_text [file join $dir setup.spice]]
        lappend out [file tail [file dirname $dir]] [regexp -line "^\\.model ${xc::cell}_$xc::from rclamp_beh\\s*\$" $dut] \
            [regexp -line "^Nclamp VDD VSS VG ${xc::cell}_$xc::from\\s*\$" $dut] \
            [regexp -line "^\\.temp [dict get [usrail::spec::corner [usrail::spec::load] $xc::at] temp]\$" $setup] \
            [regexp -line {^osdi /\S+\.osdi$} [usrail::read_text [file join $dir .spiceinit]]]
    }
    lsort -stride 5 $out
} -result {bench_esd_pulse 1 1 1 1 bench_leakage 1 1 1 1}

test xcorner-swap-fails {ff85's parameters checked against ss85's transistors: beh_match_leak FAILs, over 10 %, on its figure} -body {
    set r [dict get [xc::results] $xc::from]
    lassign [xc::match $xc::from beh_match_leak] status pct why
    lassign [xc::match $xc::from beh_match_vpeak] vstatus vpct -
    puts "  $xc::from parameters at $xc::at: beh_match_leak $pct % ($status), beh_match_vpeak $vpct % ($vstatus)"
    list $status [expr {$pct > 10}] [regexp "^worst \\S+ % at $xc::at/- misses <=10 %\$" $why]
} -result {FAIL 1 1}

test xcorner-own-passes {ss85's own parameters on the same runs: beh_match_leak PASSes} -body {
    lassign [xc::match $xc::at beh_match_leak] status pct why
    lassign [xc::match $xc::at beh_match_vpeak] vstatus vpct -
    puts "  $xc::at parameters at $xc::at: beh_match_leak $pct % ($status), beh_match_vpeak $vpct % ($vstatus)"
    list $status $why
} -result {PASS {}}
