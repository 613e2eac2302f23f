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
# xcorner-drift-*: a copy of the sources with the planted netlist edit fails its beh rows.
# xcorner-halfstep-*: behavioural ESD, power-up, on-time rerun at half the step: < 0.5 %.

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

# ---- drift caught on the real cell (issue 11, part 4) ----------------------------------------
# The planted edit tests/cases/beh/netlist_edit.sed (XN3's length l=3 -> l=2.5) applied by
# sed to a scratch copy of the repository's sources (bin, lib, cells, spec: what `check`
# reads), and `usrail check rclamp_mim --corners ci` run in that copy and in an unedited
# copy, both on the sign-off's build folder (USRAIL_BUILD: check only reads it). The
# unedited copy must PASS the behavioural lines of leakage and peak rail and their
# matches; the edited copy must FAIL all four, each in the UNMET list with the one-line
# drift reason naming every corner. Nothing of the repository or the build folder moves.

namespace eval xd {
    variable cell rclamp_mim
    variable rows {leak_standby rail_peak_v}
    variable matches {beh_match_leak beh_match_vpeak}
    variable target cells/rclamp/netlist/rclamp.spice
    variable parts {bin lib cells spec}
    variable done {}
    variable failure ""
}

# The sign-off's behavioural figures of the rows at the corners; an error naming every one
# that is missing.
proc xd::need_figures {corners} {
    variable cell
    variable rows
    set figs [usrail::report::where [usrail::report::where [usrail::report::collect $cell] view behavioural] mc ""]
    set missing {}
    foreach id $rows {
        foreach c $corners {
            if {![llength [usrail::report::where [usrail::report::where $figs row $id] corner $c]]} { lappend missing "$id at $c" }
        }
    }
    if {[llength $missing]} {
        error "no behavioural figure of $cell [join $missing {, }] under [usrail::build_dir $cell sim behavioural]: run the sign-off first (tests/signoff.test)"
    }
}

# Every file under a folder with its size and time: what a read-only step leaves as it was.
proc xd::snapshot {dir} {
    set out {}
    foreach f [lsort [fileutil::find $dir {file isfile}]] {
        file stat $f st
        lappend out $f $st(size) $st(mtime)
    }
    return $out
}

# A copy of the sources check reads, in a fresh scratch folder; returns the copy's root.
proc xd::copy {name} {
    variable parts
    set dir [scratch xcorner drift $name]
    foreach p $parts { file copy [file join $::repo $p] [file join $dir $p] }
    return $dir
}

# The planted edit applied by sed to the copy's netlist; returns {OLD-LINE NEW-LINE}, or
# an error when it changed anything but exactly one line.
proc xd::plant {dir} {
    variable target
    set path [file join $dir $target]
    set before [usrail::read_text $path]
    set after [exec -keepnewline sed -f [case beh netlist_edit.sed] $path]
    set changed {}
    foreach a [split $before \n] b [split $after \n] {
        if {$a ne $b} { lappend changed $a $b }
    }
    if {[llength $changed] != 2} {
        error "the planted edit tests/cases/beh/netlist_edit.sed changed [expr {[llength $changed] / 2}] lines of $target, not one: fix the edit"
    }
    usrail::write_text $path $after
    return $changed
}

# `usrail check CELL --corners ci` of a copy on the sign-off's build folder: {code OUTPUT}.
proc xd::check {dir} {
    variable cell
    set code 0
    if {[catch {exec env USRAIL_BUILD=$::build_base [file join $dir bin usrail] check $cell --corners ci 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
    }
    regsub {\n?child process exited abnormally$} $out {} out
    return [list $code $out]
}

# Both checks, once: {corners C edit {OLD NEW} plain {code OUT} edited {code OUT}
# repo_same 0|1 build_same 0|1}.
proc xd::results {} {
    variable done
    variable failure
    variable cell
    variable target
    if {$failure ne ""} { error $failure }
    if {[dict size $done]} { return $done }
    if {[catch {
        set spec [usrail::spec::load]
        set corners [usrail::spec::select_corners $spec ci]
        need_figures $corners
        set repo_before [usrail::inputs::file_print [file join $::repo $target]]
        set build_before [snapshot [usrail::build_dir $cell]]
        set plain [copy plain]
        set edited [copy edited]
        set edit [plant $edited]
        set r [dict create corners $corners edit $edit plain [check $plain] edited [check $edited]]
        dict set r repo_same [expr {[usrail::inputs::file_print [file join $::repo $target]] eq $repo_before}]
        dict set r build_same [expr {[snapshot [usrail::build_dir $cell]] eq $build_before}]
        set done $r
    } msg]} {
        set failure $msg
        error $msg
    }
    return $done
}

# The status of a row's line in a check's table (view "" for a row of one line).
proc xd::status {out id view} {
    foreach line [split $out \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[lindex $w 0] ne $id} { continue }
        if {$view eq "" || [lindex $w 1] eq $view} { return [lindex $w end] }
    }
    return none
}

# The UNMET entries of a check naming the label: {STATUS REASON ...}.
proc xd::unmet {out label} {
    variable cell
    set got {}
    foreach line [split $out \n] {
        if {[string first "  $label  \[$cell\]  " $line] != 0} { continue }
        regexp {^\s*\S+(?: \([^)]*\))?\s+\[\S+\]\s+(\S+): (.*)$} $line -> status why
        lappend got $status $why
    }
    return $got
}

test xcorner-drift-plain {an unedited copy of the sources, checked on the sign-off's figures: the behavioural lines of leakage and peak rail and beh_match_leak and beh_match_vpeak PASS} -body {
    lassign [dict get [xd::results] plain] code out
    set got [list $code]
    foreach id $xd::rows { lappend got $id [xd::status $out $id behavioural] }
    foreach id $xd::matches { lappend got $id [xd::status $out $id ""] }
    if {[lsort -unique [lmap {- s} [lrange $got 1 end] {set s}]] ne "PASS"} { puts $out }
    set got
} -result {0 leak_standby PASS rail_peak_v PASS beh_match_leak PASS beh_match_vpeak PASS}

test xcorner-drift-edit {the planted netlist edit (XN3 l=3 -> l=2.5) in a copy: the same check FAILs the behavioural lines and both matches, each in the UNMET list with the one-line drift reason naming every corner; the extracted lines still PASS} -body {
    set r [xd::results]
    lassign [dict get $r edited] code out
    set reason "behavioural parameters of [join [lsort [dict get $r corners]] {, }] were fitted on another transistor view (netlist, layout or parameters changed since the calibration): rerun 'usrail calibrate rclamp'"
    set got [list $code [regexp {^XN3 .* l=3$} [lindex [dict get $r edit] 0]] \
        [regexp {^XN3 .* l=2\.5$} [lindex [dict get $r edit] 1]]]
    foreach id $xd::rows {
        lappend got $id [xd::status $out $id behavioural] [xd::status $out $id extracted] \
            [expr {[xd::unmet $out "$id (behavioural)"] eq [list FAIL $reason]}]
    }
    foreach id $xd::matches {
        lappend got $id [xd::status $out $id ""] [expr {[xd::unmet $out $id] eq [list FAIL $reason]}]
    }
    if {[string first $reason $out] < 0} { puts $out }
    set got
} -result {0 1 1 leak_standby FAIL PASS 1 rail_peak_v FAIL PASS 1 beh_match_leak FAIL 1 beh_match_vpeak FAIL 1}

test xcorner-drift-untouched {the planted edit and both checks left the repository's netlist and the sign-off's build folder as they were} -body {
    set r [xd::results]
    list [dict get $r repo_same] [dict get $r build_same]
} -result {1 1}

# ---- a behavioural transient figure does not move when its step halves ---------------------
# The sign-off's own behavioural run folder of a bench at one CI corner
# (build/CELL/sim/behavioural/BENCH/CORNER) copied to a scratch folder, its bench's `tran`
# line rewritten with half the print step and half the maximum step (ngspice's default
# maximum, when the line gives none: the smaller of the step and a 50th of the window),
# the model compiled afresh in the scratch build and loaded by the copy's .spiceinit, and
# ngspice run there. Its output is read as the tool reads it (usrail::ngspice::parse: an
# error line, a failed .meas or a missing figure fails); the figure must be within 0.5 %
# of the sign-off's own figure in result.tcl, which must be fresh (a stale one was made by
# another model or parameter file), and the run must have taken at least 1.5x the
# sign-off run's timepoints (the halved step took effect).

namespace eval xs {
    variable cell rclamp_mim
    variable tolerance 0.005
    variable osdi ""
}

# A SPICE number (10p, 3u, 1.5meg, 2e-9) as a double.
proc xs::number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> value suffix]} {
        error "not a SPICE number: '$text'"
    }
    set suffix [string tolower $suffix]
    set scale 1.0
    if {[string match meg* $suffix]} {
        set scale 1e6
    } elseif {$suffix ne ""} {
        set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12}
        set first [string index $suffix 0]
        if {![dict exists $scales $first]} { error "not a SPICE number: '$text'" }
        set scale [dict get $scales $first]
    }
    return [expr {double($value) * $scale}]
}

# The bench's one `tran TSTEP TSTOP [TSTART [TMAX]] [uic]` line with half the step and
# half the maximum step: {TEXT OLD-LINE NEW-LINE}; an error unless there is exactly one.
proc xs::halve_tran {text} {
    set at [lsearch -all -regexp [split $text \n] {^\s*tran\s}]
    if {[llength $at] != 1} { error "the bench has [llength $at] tran lines, not one" }
    set lines [split $text \n]
    set old [lindex $lines $at]
    set words [regexp -all -inline {\S+} $old]
    set uic [expr {[string tolower [lindex $words end]] eq "uic"}]
    if {$uic} { set words [lrange $words 0 end-1] }
    if {[llength $words] < 3 || [llength $words] > 5} { error "a tran line this test cannot read: $old" }
    lassign [lrange $words 1 end] tstep tstop tstart tmax
    set step [number $tstep]
    set start [expr {$tstart eq "" ? 0.0 : [number $tstart]}]
    set max [expr {$tmax eq "" || [number $tmax] == 0 ? min($step, ([number $tstop] - $start) / 50.0) : [number $tmax]}]
    set new [format "tran %.6g %s %.6g %.6g%s" [expr {$step / 2}] $tstop $start [expr {$max / 2}] [expr {$uic ? " uic" : ""}]]
    lset lines $at $new
    return [list [join $lines \n] [string trim $old] $new]
}

proc xs::data_rows {text} {
    if {![regexp {No\. of Data Rows\s*:\s*(\d+)} $text -> n]} { return 0 }
    return $n
}

# The model compiled once into the scratch build: the source as it is now, which a fresh
# figure was made with.
proc xs::model {} {
    variable osdi
    variable cell
    if {$osdi eq ""} {
        with_build [scratch xcorner halfstep build] { set osdi [usrail::beh::osdi $cell] }
    }
    return $osdi
}

# The row's bench rerun at the corner with the halved step: {old V new V rel R rows_old N
# rows_new N tran {OLD NEW}}; an error naming what is missing, stale or failed.
proc xs::rerun {row corner} {
    variable cell
    set spec [usrail::spec::load]
    set r [usrail::spec::row $spec $cell $row]
    set bench [dict get $r bench]
    set measure [dict get $r measure]
    set src [usrail::build_dir $cell sim behavioural $bench $corner]
    set result [file join $src result.tcl]
    if {![file exists $result]} {
        error "no behavioural $bench run of $cell at $corner ($result): run the sign-off first (tests/signoff.test)"
    }
    set fig [usrail::report::where [usrail::report::where [usrail::report::where [usrail::read_figures $result] \
        row $row] view behavioural] corner $corner]
    if {[llength $fig] != 1} { error "no behavioural figure of $row at $corner in $result: run the sign-off first" }
    set fig [lindex $fig 0]
    lassign [usrail::report::freshness $spec $cell [list $fig]] fresh stale
    if {[llength $stale]} {
        error "the sign-off's behavioural figure of $row at $corner is stale ([dict get [lindex $stale 0] stale] changed since its run): rerun the sign-off"
    }
    set rows_old [data_rows [usrail::read_text [file join $src run.out]]]
    if {!$rows_old} { error "no 'No. of Data Rows' in [file join $src run.out]" }
    set dir [scratch xcorner halfstep $bench.$corner]
    foreach f [glob -nocomplain -directory $src -types f * .*] {
        if {[file tail $f] ni {run.out result.tcl}} { file copy $f $dir }
    }
    set init [usrail::read_text [file join $dir .spiceinit]]
    if {[regexp -all -line {^osdi\s} $init] != 1} { error "[file join $src .spiceinit] does not load the model by one osdi line" }
    regsub -line {^osdi\s.*$} $init "osdi [model]" init
    usrail::write_text [file join $dir .spiceinit] $init
    lassign [halve_tran [usrail::read_text [file join $dir bench.spice]]] text old new
    usrail::write_text [file join $dir bench.spice] $text
    lassign [usrail::jobs::run_one "halfstep $bench $corner" $dir {ngspice -b bench.spice}] code out
    set parsed [usrail::ngspice::parse $out [list $measure]]
    set problems [dict get $parsed problems]
    if {$code ni [dict get $parsed exit_ok]} { lappend problems "ngspice exit code $code" }
    if {[llength $problems]} {
        error "the halved-step $bench run at $corner failed: [join $problems {; }] (see [file join $dir run.out])"
    }
    set was [dict get $fig value]
    set is [dict get $parsed figures $measure]
    return [dict create old $was new $is rel [expr {abs($is - $was) / abs(double($was))}] \
        rows_old $rows_old rows_new [data_rows $out] tran [list $old $new]]
}

foreach {row corner} {rail_peak_v ssm40 powerup_peak_i sf85 on_time_ss ss85} {
    test xcorner-halfstep-$row-$corner "the behavioural $row at $corner moves by under 0.5 % when its transient's step and maximum step halve" -body {
        set r [xs::rerun $row $corner]
        puts [format "  %s at %s: %.6g -> %.6g (%.3f %%), %d -> %d timepoints; %s -> %s" $row $corner \
            [dict get $r old] [dict get $r new] [expr {100 * [dict get $r rel]}] [dict get $r rows_old] \
            [dict get $r rows_new] {*}[dict get $r tran]]
        list [expr {[dict get $r rel] < $xs::tolerance}] [expr {[dict get $r rows_new] >= 1.5 * [dict get $r rows_old]}]
    } -result {1 1}
}
