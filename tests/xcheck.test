# Twins of the sign-off's simulated and numeric figures (issue 7, part 4): every figure
# of the clamp's table measured a second time, formulated differently, at one corner,
# and held against the sign-off's own figure there. A wrong figure (a factor of 2, a
# swapped edge or sense, a min taken for a max) shows up as a disagreement.
#
#   figure            sign-off                          twin (cells/rclamp/bench/twin/)
#   leak_standby      supply branch current (op)        sum of the currents every device
#                                                       draws from the VDD net, one 0 V
#                                                       ammeter per terminal
#   rail_peak_v       B-source pulse, .meas max v(vdd)  PWL ramp + EXP take-back sources,
#                                                       VSS through an ammeter, vecmax of
#                                                       v(VDD) - v(VSS), 20 ps steps
#   rail_peak_v_10pf  the same with 10 pF               the same twin with 10 pF
#   powerup_peak_i    PWL ramp, .meas max of -i(vdd)    behavioural ramp, vecmax of the
#                                                       VSS return current, 2 ns steps
#   on_time_ss        integral of v(VG) > 0.6 V         VG's rising to falling crossing
#                                                       (trig/targ), PULSE edge
#   area_total        Magic's box of the top cell       KLayout: bounding box of every
#                                                       drawn shape of the GDS, merged
#   wire_r_vdd/vss    port's resistors cut out, 1 A     the whole extraction's resistors,
#                     into the port (lib/usrail/wire)   discharge fingers found by their
#                                                       channel, 1 A in at the tie
#
# Each simulated twin runs at one corner, the row's worst when this was written, on the
# extracted view and the extraction of that corner's style. It runs after signoff.test
# and reads what the sign-off left (result.tcl files, the GDS, the extractions) through
# usrail::build_dir; every twin run has its own folder under build/rclamp/twin/ (sim/,
# area/, wire/), 3 at a time. No twin folder holds a result.tcl: the twins never feed
# the table.

usrail::kit::paths

namespace eval xt {
    variable cell rclamp
    # The loosest agreement any twin may claim: a factor of 2 is 50 % off, min for max
    # or a swapped sense further still.
    variable max_tol 0.15
    # row -> the twin of its figure. corner: the row's worst corner of the extracted view
    # when this was written (where the sign-off did not run it, CI's short set, the
    # worst corner it ran). tol: the agreement asked for (measured when written: under
    # 0.5 % for every figure; see cells/rclamp/README.md).
    variable sims {
        leak_standby     {bench twin/bench_leakage   measure i_dev_sum   corner sf85  tol 0.02}
        rail_peak_v      {bench twin/bench_esd_pulse measure vpeak_twin  corner sfm40 tol 0.02}
        rail_peak_v_10pf {bench twin/bench_esd_pulse measure vpeak_twin  corner sfm40 tol 0.02}
        powerup_peak_i   {bench twin/bench_powerup   measure i_peak_twin corner sf85  tol 0.02}
        on_time_ss       {bench twin/bench_on_time   measure t_on_twin   corner ss85  tol 0.02}
    }
    # exact computations on the same data: they may differ by rounding only
    variable area_tol 0.005
    variable wire_tol 0.005
    # the order the simulations start in, longest first (3 at a time)
    variable run_order {on_time_ss rail_peak_v rail_peak_v_10pf powerup_peak_i leak_standby}
    # conditions a twin needs when the spec does not give them (the spec's win)
    variable defaults {max_steps 20000}
    variable results {}
    variable failure ""
}

# ---- the comparison ---------------------------------------------------------------------

# Relative difference |a - b| / max(|a|, |b|): 0 when both are 0, 1 or more when the signs
# differ, 0.5 for a factor of 2.
proc xt::reldiff {a b} {
    set m [expr {max(abs(double($a)), abs(double($b)))}]
    if {$m == 0} { return 0.0 }
    return [expr {abs(double($a) - double($b)) / $m}]
}

# One line, both figures in it: "agree: ..." within tol, "differ: ..." otherwise.
proc xt::compare {what signoff twin tol} {
    variable max_tol
    if {$tol > $max_tol} { error "tolerance [expr {100 * $tol}] % is looser than [expr {100 * $max_tol}] %" }
    foreach v [list $signoff $twin] {
        if {![string is double -strict $v] || [catch {expr {abs($v) < 1e300}} finite] || !$finite} {
            return "differ: $what: sign-off '$signoff', twin '$twin' (not both finite numbers)"
        }
    }
    set d [reldiff $signoff $twin]
    set word [expr {$d <= $tol ? "agree" : "differ"}]
    return [format "%s: %s: sign-off %.6g, twin %.6g, %.3f %% apart (tolerance %.1f %%)" \
        $word $what $signoff $twin [expr {100 * $d}] [expr {100 * $tol}]]
}

# ---- twin runs ---------------------------------------------------------------------------

# A node of a net: the net's own name (a port) or an extracted piece of it (NET.t3,
# NET.n12). The twins' own reading, not lib/usrail/wire.tcl's.
proc xt::on_net {node net} {
    return [expr {$node eq $net || [string match $net.* $node]}]
}

# A copy of a netlist's text with a 0 V ammeter in series with every device terminal on
# `net` (the subcircuit's port or its extracted pieces NET.*): Vtwin_amK from the net
# into the device. Subcircuit calls only (X lines: the kit's devices); wiring resistors
# and parasitic capacitors stay as they are (no DC current leaves the net through them).
# Returns {text TEXT ammeters N}.
proc xt::ammeters {text net} {
    regsub -all {\n\+} $text { } text
    set out {}
    set k 0
    foreach line [split $text \n] {
        if {[regexp {^[Xx]} $line]} {
            set words [regexp -all -inline {\S+} $line]
            # X<name> <nodes...> <subckt> [k=v ...]
            set last [llength $words]
            while {$last > 0 && [string first = [lindex $words $last-1]] >= 0} { incr last -1 }
            for {set i 1} {$i < $last - 1} {incr i} {
                set node [lindex $words $i]
                if {[xt::on_net $node $net]} {
                    incr k
                    lappend out "Vtwin_am$k $node twin_am$k 0"
                    lset words $i twin_am$k
                }
            }
            set line [join $words " "]
        }
        lappend out $line
    }
    return [dict create text [join $out \n] ammeters $k]
}

# The wiring deck of the wire twin: every resistor of the extraction, and a 0 V tie from
# each discharge finger's terminal on `port`'s net to usrail_tie. A discharge finger is a
# MOS whose channel joins the two ports (one terminal on each); its gate is not looked at.
# Returns {text TEXT ties N resistors M}.
proc xt::wiring {text port ports} {
    regsub -all {\n\+} $text { } text
    lassign $ports p1 p2
    set lines [list "* every resistor of the extraction; discharge terminals on $port tied"]
    set ties 0
    set resistors 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp {^[Rr]} $line] && [llength $words] >= 4} {
            lappend lines [join [lrange $words 0 3] " "]
            incr resistors
        } elseif {[regexp {^[Xx]} $line] && [regexp {^sky130_fd_pr__[np]fet_} [lindex $words 5]]} {
            lassign $words name d g s
            set dnet [expr {[xt::on_net $d $p1] ? $p1 : [xt::on_net $d $p2] ? $p2 : ""}]
            set snet [expr {[xt::on_net $s $p1] ? $p1 : [xt::on_net $s $p2] ? $p2 : ""}]
            if {$dnet eq "" || $snet eq "" || $dnet eq $snet} { continue }
            set t [expr {$dnet eq $port ? $d : $s}]
            lappend lines "Vtie[incr ties] $t usrail_tie 0"
        }
    }
    return [dict create text [join $lines \n]\n ties $ties resistors $resistors]
}

# The sign-off's figure of a simulated row on a view at a corner (corner runs only), or
# its worst figure when it has none there: the figure dict, or an error when the sign-off
# left none at all. The corner is fixed rather than looked up as the worst, so that a
# figure made to look better than it is cannot hand the check to another corner.
proc xt::signoff_at {spec figs id view corner} {
    set row [dict get $spec rows $id]
    set mine [usrail::report::where [usrail::report::where [usrail::report::where $figs row $id] view $view] mc ""]
    if {![llength $mine]} {
        error "no sign-off figure of $id ($view) under [usrail::build_dir rclamp]: run the sign-off first"
    }
    set here [usrail::report::where $mine corner $corner]
    if {[llength $here]} { return [lindex $here 0] }
    return [usrail::report::worst [usrail::report::direction [dict get $row limit]] $mine]
}

proc xt::signoff_figure {step id} {
    set path [usrail::build_dir rclamp $step result.tcl]
    if {![file exists $path]} { error "no sign-off figure $id: $path missing (run the sign-off first)" }
    foreach f [usrail::read_figures $path] {
        if {[dict get $f row] eq $id} { return [dict get $f value] }
    }
    error "no figure $id in $path"
}

# KLayout on the GDS: the bounding box of every drawn shape of the top cell, through the
# hierarchy, as one merged region (text labels left out), in mm2.
namespace eval xt {
    variable area_py {
import sys
import klayout.db as db
ly = db.Layout()
ly.read(sys.argv[1])
tops = [c.name for c in ly.top_cells()]
if tops != [sys.argv[2]]:
    print("TWIN_ERROR top cells %s, expected only %s" % (tops, sys.argv[2]))
    sys.exit(2)
top = ly.cell(sys.argv[2])
shapes = db.Region()
for li in ly.layer_indexes():
    shapes.insert(db.RecursiveShapeIterator(ly, top, li))
box = shapes.merged().bbox()
print("TWIN_AREA_MM2 %.10g" % (box.width() * ly.dbu * box.height() * ly.dbu * 1e-6))
}
}

# Builds every twin's run folder; returns {jobs {..} plan {row -> what to compare}}.
proc xt::plan {} {
    variable cell
    variable sims
    variable defaults
    variable area_py
    variable run_order
    set spec [usrail::spec::load]
    set info [usrail::cell::load $cell]
    set figs [usrail::report::collect $cell]
    set jobs {}
    set plan {}
    file delete -force [usrail::build_dir $cell twin sim]
    foreach id $run_order {
        set twin [dict get $sims $id]
        set row [dict get $spec rows $id]
        set view extracted
        set w [signoff_at $spec $figs $id $view [dict get $twin corner]]
        set cname [dict get $w corner]
        set corner [usrail::spec::corner $spec $cname]
        set netlist [usrail::cell::extracted_netlist $info $corner]
        set conditions [dict merge $defaults [usrail::spec::row_conditions $spec $row]]
        set inst {}
        if {$id eq "leak_standby"} {
            set inst [ammeters [usrail::read_text $netlist] VDD]
            dict set conditions ammeters [dict get $inst ammeters]
        }
        set dir [usrail::build_dir $cell twin sim $view $id $cname]
        set job [usrail::ngspice::prepare $dir $cell [dict get $twin bench] $conditions \
            $view $cname $corner $netlist [list $id [dict get $twin measure]]]
        if {[llength $inst]} {
            # the run's own copy of the netlist (its corner's resistor length applied)
            set dut [file join $dir dut.spice]
            set again [ammeters [usrail::read_text $dut] VDD]
            if {[dict get $again ammeters] != [dict get $inst ammeters]} {
                error "leakage twin: [dict get $again ammeters] ammeters in $dut, [dict get $inst ammeters] in $netlist"
            }
            usrail::write_text $dut [dict get $again text]
        }
        lappend jobs $job
        set wanted [list [dict get $twin measure]]
        if {[string match *esd_pulse [dict get $twin bench]]} { lappend wanted iret_max }
        dict set plan $id [dict create kind sim job [dict get $job name] dir $dir wanted $wanted \
            measure [dict get $twin measure] tol [dict get $twin tol] \
            signoff [dict get $w value] note [dict get $w note] where "$view $cname" \
            conditions $conditions]
    }
    # area: KLayout on the sign-off's GDS
    set dir [usrail::fresh_dir [usrail::build_dir $cell twin area]]
    set gds [usrail::build_dir $cell layout $cell.gds]
    lappend jobs [dict create name area dir $dir \
        cmd [list [usrail::guardring::python] -c $area_py $gds $cell]]
    dict set plan area_total [dict create kind area job area dir $dir \
        signoff [signoff_figure layout area_total] where "GDS $gds"]
    # wiring: ngspice on every resistor of the nominal extraction
    set pex [usrail::cell::pex_netlist $cell nom]
    if {![file exists $pex]} { error "no nominal extraction $pex: run the sign-off first" }
    set text [usrail::read_text $pex]
    dict for {id w} [dict get $info wires] {
        set port [dict get $w port]
        set dir [usrail::fresh_dir [usrail::build_dir $cell twin wire $id]]
        set deck [wiring $text $port [dict get $info ports]]
        usrail::write_text [file join $dir wiring.spice] [dict get $deck text]
        usrail::write_text [file join $dir bench.spice] \
            [usrail::ngspice::render $cell twin/wire_r [dict create port $port]]
        lappend jobs [dict create name wire/$id dir $dir cmd [list ngspice -b bench.spice]]
        dict set plan $id [dict create kind wire job wire/$id dir $dir \
            signoff [signoff_figure wire $id] where "nominal extraction, $port" \
            ties [dict get $deck ties] resistors [dict get $deck resistors]]
    }
    return [dict create jobs $jobs plan $plan]
}

# Runs every twin once (3 at a time, the longest first) and reads its figures; returns
# {ROW {signoff V twin V2 tol T problems {..} line TEXT ...}}. A missing or failed figure
# is a problem, never a pass: ngspice exits 0 when a .meas fails. A first attempt that
# failed is not repeated by each test.
proc xt::results {} {
    variable results
    variable failure
    if {$failure ne ""} { error $failure }
    if {![dict size $results]} {
        if {[catch {run} msg]} {
            set failure $msg
            error $msg
        }
    }
    return $results
}

proc xt::run {} {
    variable results
    variable area_tol
    variable wire_tol
    variable cell
    set t0 [clock milliseconds]
    set p [plan]
    set plan [dict get $p plan]
    set jobs [dict get $p jobs]
    set codes [usrail::jobs::run_all $jobs 3]
    dict for {id x} $plan {
        set out [usrail::read_text [file join [dict get $x dir] run.out]]
        set problems {}
        if {[dict get $codes [dict get $x job]] != 0} { lappend problems "exit code [dict get $codes [dict get $x job]]" }
        switch [dict get $x kind] {
            sim {
                set r [usrail::ngspice::parse $out [dict get $x wanted]]
                lappend problems {*}[dict get $r problems]
                set twin [expr {[dict exists $r figures [dict get $x measure]] ? [dict get $r figures [dict get $x measure]] : ""}]
                set tol [dict get $x tol]
                if {[dict exists $r figures iret_max]} { dict set x iret_max [dict get $r figures iret_max] }
                if {[dict get $r note] ne ""} { dict set x twin_note [dict get $r note] }
            }
            area {
                set twin ""
                if {![regexp -line {^TWIN_AREA_MM2 (\S+)$} $out -> twin]} { lappend problems "no area from KLayout: [string trim [string range $out 0 300]]" }
                set tol $area_tol
            }
            wire {
                set r [usrail::ngspice::parse $out {wire_r_twin i_port}]
                lappend problems {*}[dict get $r problems]
                set twin [expr {[dict exists $r figures wire_r_twin] ? [dict get $r figures wire_r_twin] : ""}]
                if {[dict exists $r figures i_port]} { dict set x i_port [dict get $r figures i_port] }
                set tol $wire_tol
            }
        }
        dict set x twin $twin
        dict set x problems $problems
        set where [dict get $x where]
        foreach {key who} {note sign-off twin_note twin} {
            if {[dict exists $x $key] && [dict get $x $key] ne ""} { append where "; $who [dict get $x $key]" }
        }
        dict set x line [compare "$id ($where)" [dict get $x signoff] $twin $tol]
        dict set results $id $x
    }
    set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    set lines [list [format "twin runs of the sign-off figures: %d, %.1f s wall, 3 at a time" [llength $jobs] $seconds]]
    dict for {id x} $results {
        lappend lines [dict get $x line][expr {[llength [dict get $x problems]] ? " -- [join [dict get $x problems] {; }]" : ""}]
    }
    usrail::write_text [usrail::build_dir $cell twin sim_figures.txt] [join $lines \n]\n
    puts [join $lines \n]
}

# What a test of one figure returns: the comparison line (both figures in it), with the
# run's problems when it had any.
proc xt::verdict {id} {
    if {[catch {xt::results} r]} { return "differ: $id: the twins did not run: $r" }
    set x [dict get $r $id]
    if {[llength [dict get $x problems]]} {
        return "differ: $id: twin run failed ([join [dict get $x problems] {; }]); [dict get $x line]"
    }
    return [dict get $x line]
}

# ---- tests -------------------------------------------------------------------------------

test xcheck-compare {the comparison catches a factor of 2, a min for a max, a swapped sense or edge, even at 15 %} -body {
    set tol $xt::max_tol
    # a rail waveform (V) of a 1 A pulse: its peak, and its minimum taken instead
    set rail {0.0 1.35 2.71 2.42 2.18 2.05 1.97}
    set vmax [tcl::mathfunc::max {*}$rail]
    set vmin [tcl::mathfunc::min {*}$rail]
    # the same, without the unpowered start: the minimum of the pulse's own span
    set late [tcl::mathfunc::min {*}[lrange $rail 1 end]]
    # on-time from VG's crossings (ns): rise to fall, and the edges swapped
    lassign {9.9 1834.2} t_rise t_fall
    set out {}
    foreach {what a b} [list \
        "agreeing"          2.8218e-8  2.8216e-8 \
        "factor of 2"       2.8218e-8  [expr {2 * 2.8218e-8}] \
        "half"              1.4320e-5  [expr {1.4320e-5 / 2}] \
        "min for max"       $vmax      $vmin \
        "min for max, late" $vmax      $late \
        "swapped sense"     2.8218e-8  -2.8218e-8 \
        "swapped edge"      [expr {$t_fall - $t_rise}] [expr {$t_rise - $t_fall}]] {
        lappend out $what [lindex [split [xt::compare $what $a $b $tol] :] 0]
    }
    lappend out looser [catch {xt::compare x 1 1 0.2}] nan [lindex [split [xt::compare x 1 NaN 0.1] :] 0] \
        missing [lindex [split [xt::compare x 1 "" 0.1] :] 0]
    set out
} -result {agreeing agree {factor of 2} differ half differ {min for max} differ {min for max, late} differ {swapped sense} differ {swapped edge} differ looser 1 nan differ missing differ}

test xcheck-templates {every twin template is a bench of its own: header, setup, and measures none of the sign-off bench's names} -body {
    set bad {}
    dict for {id twin} $xt::sims {
        set f [usrail::ngspice::bench_file rclamp [dict get $twin bench]]
        set text [usrail::read_text $f]
        set mine [usrail::ngspice::measures $f]
        set theirs [usrail::ngspice::measures [usrail::ngspice::bench_file rclamp [file tail [dict get $twin bench]]]]
        if {[dict get $twin measure] ni $mine || [llength [lmap m $mine {expr {$m in $theirs ? $m : [continue]}}]]
            || ![regexp -line {^\.include setup\.spice$} $text]} { lappend bad $id }
    }
    set bad
} -result {}

# One test per figure: the sign-off's figure and the twin's, and how far apart, are in
# the result either way.
foreach id {leak_standby rail_peak_v rail_peak_v_10pf powerup_peak_i on_time_ss area_total wire_r_vdd wire_r_vss} {
    test xcheck-$id "the twin of $id agrees with the sign-off's figure" -body {
        xt::verdict $id
    } -match glob -result "agree: *"
}

# The twins' own stimulus, checked where a twin can see it: the ESD pulse arrives in full
# and in the right sense (the VSS return current peaks at the spec's 1 A), and the
# wiring twin ties every discharge finger and carries its 1 A through the port.
test xcheck-stimulus {the ESD twins' return current peaks at esd_peak; the wire twins tie every finger and carry 1 A} -body {
    set r [xt::results]
    set nf [dict get [usrail::cell::load rclamp] params discharge_nf]
    set out {}
    foreach id {rail_peak_v rail_peak_v_10pf} {
        set x [dict get $r $id]
        set got [expr {[dict exists $x iret_max] ? [dict get $x iret_max] : "none"}]
        lappend out [xt::compare "$id return current (A)" [dict get $x conditions esd_peak] $got 0.05]
    }
    foreach id {wire_r_vdd wire_r_vss} {
        set x [dict get $r $id]
        set got [expr {[dict exists $x i_port] ? [dict get $x i_port] : "none"}]
        lappend out [xt::compare "$id port current (A)" 1 $got 0.001] \
            [xt::compare "$id discharge fingers tied" $nf [dict get $x ties] 0]
    }
    # "ok" where they agree, the whole line (both figures) where they do not
    lmap line $out {expr {[string match agree:* $line] ? "ok" : $line}}
} -result {ok ok ok ok ok ok}
