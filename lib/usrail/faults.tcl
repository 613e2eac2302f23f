# Planted faults. Each is built by the cell's own layout script with its switch set, in
# its own folder, and counts as caught only when its own check breaks, for the reason
# the cell names (cells/CELL/cell.tcl, `fault NAME CATCHER ?EXPECT?`):
#   drc RULE     a DRC error naming RULE whose box touches the place the script marked
#   lvs DEVICE   netgen matches the topology and finds property errors on DEVICE alone
#   guardring    the ring check gives a FAIL verdict (an unreadable input is no verdict)
#   ROW          a simulated spec row: the fault is RC-extracted and simulated at the
#                row's corners; some run must give a measured figure on the failing side,
#                and a crash or a missing figure in any run leaves it "not caught"
#   ROW          a row of the drawn MOM (measured by momcap, or calculated from such
#                rows): the fault's MOM figures are measured (lib/usrail/momcap.tcl), and
#                the row judged on them must fail on a measured figure
# Every verdict is {caught 0|1 line TEXT}; the line says why when it is not caught.

namespace eval usrail::faults {
    variable layout_checks {drc lvs guardring}
}

proc usrail::faults::run {spec info opts} {
    set cell [dict get $info name]
    set faults [dict get $info faults]
    set base [usrail::fresh_dir [usrail::build_dir $cell faults]]
    check_catchers $spec $info
    build_all $info $base [dict get $opts jobs]
    set verdicts [sim_catch_all $spec $info $base [dict get $opts jobs]]
    variable layout_checks
    dict for {fault f} $faults {
        if {[catcher_kind $spec $cell [dict get $f catcher]] eq "momcap"} {
            if {[catch {momcap_catch $spec $info $f [file join $base $fault]} v]} {
                set v [dict create caught 0 line "the MOM figures were not measured: $v"]
            }
            dict set verdicts $fault $v
        }
        if {[dict get $f catcher] ni $layout_checks} { continue }
        # a check that cannot run has caught nothing: say why, go on with the others
        if {[catch {layout_catch $info $fault $f [file join $base $fault]} v]} {
            set v [dict create caught 0 line "the check did not run: $v"]
        }
        dict set verdicts $fault $v
    }
    set missed {}
    dict for {fault f} $faults {
        set v [dict get $verdicts $fault]
        set word [expr {[dict get $v caught] ? "caught" : "NOT CAUGHT"}]
        usrail::say "fault $fault -> [dict get $f catcher]: $word ([dict get $v line])"
        if {![dict get $v caught]} { lappend missed $fault }
    }
    usrail::write_figures $base [list [usrail::figure faults_missed [llength $missed]]] [dict merge \
        [dict create params [usrail::inputs::params $info] layout_src [usrail::inputs::layout_src $cell] \
            netlist [usrail::inputs::schematic $info] faults [usrail::inputs::faults $info] \
            catchers [usrail::inputs::catchers $spec $info]] \
        [usrail::inputs::tools {magic netgen klayout ngspice}]]
    usrail::say "faults $cell: [expr {[dict size $faults] - [llength $missed]}] of [dict size $faults] caught"
    return $missed
}

# A catcher is a layout check, a simulated row of the same cell, or a row of its drawn
# MOM that has a limit.
proc usrail::faults::check_catchers {spec info} {
    variable layout_checks
    set cell [dict get $info name]
    dict for {fault f} [dict get $info faults] {
        set c [dict get $f catcher]
        if {$c in $layout_checks} { continue }
        if {[catcher_kind $spec $cell $c] eq ""} {
            usrail::fail "cell $cell: fault $fault names catcher '$c', neither [join $layout_checks {, }] nor a simulated row of $cell nor a limited row of its MOM"
        }
    }
}

# How a row catches a fault: sim (a simulated row), momcap (a row of the drawn MOM with
# a limit: measured by momcap, or calculated from such rows and parameters), or "".
proc usrail::faults::catcher_kind {spec cell id} {
    if {![dict exists $spec rows $cell $id]} { return "" }
    set row [dict get $spec rows $cell $id]
    if {[usrail::spec::is_sim_row $row]} { return sim }
    if {[dict get $row limit] eq "none"} { return "" }
    switch [dict get $row bench] {
        momcap { return momcap }
        calc {
            set from [usrail::calc::rows [dict get $row calc]]
            if {![llength $from]} { return "" }
            foreach id $from {
                if {[dict get $spec rows $cell $id bench] ne "momcap"} { return "" }
            }
            return momcap
        }
    }
    return ""
}

# A MOM fault: the MOM figures of the fault's layout (already built in dir/layout), and
# the catcher judged on them as `check` would.
proc usrail::faults::momcap_catch {spec info f dir} {
    set m [usrail::momcap::measure $info [file join $dir layout] [usrail::fresh_dir [file join $dir momcap]]]
    return [momcap_verdict $spec [dict get $info name] [dict get $f catcher] $m]
}

# m: the MOM's figures {ROW VALUE ..}; caught when the row judged on them fails on a
# measured figure.
proc usrail::faults::momcap_verdict {spec cell id m} {
    set judged [usrail::report::judge_cell $spec $cell [lmap {row value} $m {usrail::figure $row $value}]]
    set j [dict get $judged [list $id -]]
    set row [dict get $spec rows $cell $id]
    set shown [usrail::report::show_limit [dict get $row limit] [dict get $row unit]]
    if {[dict get $j worst] eq ""} { return [dict create caught 0 line "$id: no figure ([dict get $j why])"] }
    set got "[usrail::report::show [dict get $j worst value] [dict get $row unit]] [dict get $row unit]"
    set vx [format "C(VX,VSS) %.4g pF" [expr {[dict get $m mom_c_vx] * 1e12}]]
    if {[dict get $j status] eq "FAIL"} {
        return [dict create caught 1 line "$id breaks $shown: $got ($vx)"]
    }
    return [dict create caught 0 line "$id within its limit $shown: $got ($vx)"]
}

# Every fault's layout, side by side.
proc usrail::faults::build_all {info base njobs} {
    set jobs {}
    dict for {fault f} [dict get $info faults] {
        lappend jobs [usrail::magic::build_job $info [file join $base $fault layout] $fault]
    }
    usrail::jobs::run_all $jobs $njobs
    dict for {fault f} [dict get $info faults] {
        usrail::magic::build_result [dict get $info name] [file join $base $fault layout]
    }
}

# ---- layout checks ---------------------------------------------------------------------

proc usrail::faults::layout_catch {info fault f dir} {
    set cell [dict get $info name]
    set layout [file join $dir layout]
    set check_dir [usrail::fresh_dir [file join $dir [dict get $f catcher]]]
    set expect [dict get $f expect]
    switch [dict get $f catcher] {
        drc {
            return [drc_verdict [usrail::magic::drc $cell $layout $check_dir] \
                [usrail::magic::fault_mark $cell $layout] $expect]
        }
        lvs {
            set netlist [usrail::magic::extract_lvs $cell $layout $check_dir [dict get $info ports]]
            set schematic [usrail::cell::schematic $info $check_dir lvs]
            return [lvs_verdict [usrail::netgen::lvs $cell $netlist $schematic $check_dir] $expect]
        }
        guardring {
            return [ring_verdict [usrail::guardring::check $cell [file join $layout $cell.gds] $check_dir]]
        }
    }
}

proc usrail::faults::boxes_touch {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {$ax0 <= $bx1 && $bx0 <= $ax1 && $ay0 <= $by1 && $by0 <= $ay1}]
}

# d: parse_drc's dict; mark: {x0 y0 x1 y1} um where the fault was planted; rule: the rule
# id the error must name, as Magic prints it in brackets, "(met1.2)".
proc usrail::faults::drc_verdict {d mark rule} {
    if {[llength $mark] != 4} {
        return [dict create caught 0 line "the layout marked no planted place: nothing to hold DRC's errors against"]
    }
    set n [dict get $d count]
    if {$n == 0} { return [dict create caught 0 line "DRC found no error"] }
    set named 0
    foreach b [dict get $d boxes] {
        set why [lindex $b 4]
        if {[string first "($rule)" $why] < 0} { continue }
        incr named
        if {[boxes_touch [lrange $b 0 3] $mark]} {
            return [dict create caught 1 line "DRC: $why at [lrange $b 0 3], the planted place"]
        }
    }
    set first [lindex [dict get $d why] 0]
    if {$named} {
        return [dict create caught 0 line "DRC names $rule $named time(s), none at the planted place $mark"]
    }
    return [dict create caught 0 line "DRC found $n error(s) but none names $rule (e.g. $first)"]
}

# v: netgen::verdict's dict. Only property errors, and only on the expected device.
proc usrail::faults::lvs_verdict {v device} {
    if {![dict get $v topology]} {
        return [dict create caught 0 line "LVS topology does not match: [join [dict get $v reasons] {, }]"]
    }
    set devices [dict get $v property_devices]
    if {![llength $devices]} { return [dict create caught 0 line "LVS found no property error"] }
    set others [lmap d $devices {expr {[same_device $d $device] ? [continue] : $d}}]
    if {[llength $others]} {
        return [dict create caught 0 line "LVS property errors on other devices: [join $others {, }]"]
    }
    return [dict create caught 1 line "LVS property error on $device: [join [dict get $v property_text] {; }]"]
}

# netgen names a device MODEL:INSTANCE, dropping the X of a subcircuit call.
proc usrail::faults::same_device {netgen_name device} {
    set inst [lindex [split $netgen_name :] end]
    return [expr {[string toupper [string trimleft $inst X]] eq [string toupper [string trimleft $device X]]}]
}

proc usrail::faults::ring_verdict {v} {
    if {[dict get $v pass]} { return [dict create caught 0 line "ring check passes: [dict get $v line]"] }
    return [dict create caught 1 line [dict get $v line]]
}

# ---- simulated rows ----------------------------------------------------------------------

# The faults a simulated row must catch: each is extracted in the styles of the row's
# corners, then every run of every such fault goes side by side.
proc usrail::faults::sim_catch_all {spec info base njobs} {
    set cell [dict get $info name]
    set sim_faults [dict filter [dict get $info faults] script {fault f} {
        expr {[catcher_kind $spec $cell [dict get $f catcher]] eq "sim"}
    }]
    set pex_jobs {}
    dict for {fault f} $sim_faults {
        set plan [usrail::spec::row_plan $spec $cell [dict get $f catcher]]
        foreach rcx [lsort -unique [lmap c [dict get $plan corners] {dict get [usrail::spec::corner $spec $c] rcx}]] {
            set dir [usrail::fresh_dir [file join $base $fault pex $rcx]]
            lappend pex_jobs [dict merge [usrail::magic::rc_job $cell [file join $base $fault layout] $dir \
                [usrail::corner::extract_style $rcx]] [dict create name "pex $fault $rcx"]]
        }
    }
    usrail::jobs::run_all $pex_jobs $njobs
    foreach j $pex_jobs {
        usrail::magic::rc_netlist $cell [dict get $j dir] [usrail::corner::extract_style [file tail [dict get $j dir]]]
    }
    set sims {}
    dict for {fault f} $sim_faults {
        set plan [usrail::spec::row_plan $spec $cell [dict get $f catcher]]
        foreach c [dict get $plan corners] {
            set corner [usrail::spec::corner $spec $c]
            set netlist [file join $base $fault pex [dict get $corner rcx] $cell.pex.spice]
            set job [usrail::ngspice::prepare [file join $base $fault sim $c] $cell \
                [dict get $plan bench] [dict get $plan conditions] extracted $c $corner $netlist [dict get $plan feeds]]
            lappend sims [dict merge $job [dict create name "fault $fault $c" fault $fault]]
        }
    }
    set codes [usrail::jobs::run_all $sims $njobs]
    set verdicts {}
    dict for {fault f} $sim_faults {
        set row [dict get $f catcher]
        set runs {}
        foreach job $sims {
            if {[dict get $job fault] ne $fault} { continue }
            lappend runs [sim_run $job [dict get $codes [dict get $job name]] $row]
        }
        dict set verdicts $fault [sim_verdict $row [dict get $spec rows $cell $row] $runs]
    }
    return $verdicts
}

# One finished run: {corner C value V note N problems {..}} (value "" when missing).
proc usrail::faults::sim_run {job code row} {
    set output [usrail::read_text [file join [dict get $job dir] run.out]]
    return [run_figure [dict get $job corner] $output [dict get [dict get $job feeds] $row] $code]
}

proc usrail::faults::run_figure {corner output measure code} {
    set r [usrail::ngspice::parse $output $measure]
    set problems [dict get $r problems]
    if {$code != 0} { lappend problems "ngspice exit code $code" }
    set value [expr {[dict exists $r figures $measure] ? [dict get $r figures $measure] : ""}]
    return [dict create corner $corner value $value note [dict get $r note] problems $problems]
}

# Caught when every run gave its figure and at least one lies past the row's limit. A
# figure cut short by the bench's runaway guard is a lower bound: it shows a <= limit
# broken only if it already lies above the limit.
proc usrail::faults::sim_verdict {id row runs} {
    set limit [dict get $row limit]
    set unit [dict get $row unit]
    if {![llength $runs]} { return [dict create caught 0 line "$id: no run"] }
    foreach r $runs {
        if {[llength [dict get $r problems]] || [dict get $r value] eq ""} {
            set why [expr {[llength [dict get $r problems]] ? [lindex [dict get $r problems] 0] : "no figure"}]
            return [dict create caught 0 line "$id at [dict get $r corner] did not run through: $why"]
        }
    }
    set figs [lmap r $runs {dict create value [usrail::report::in_unit $row [dict get $r value]] \
        corner [dict get $r corner] bound [string match "*lower bound*" [dict get $r note]]}]
    set failing [lmap f $figs {
        expr {[usrail::report::within $limit [dict get $f value]] || ([dict get $f bound] && [lindex $limit 0] ne "<=")
            ? [continue] : $f}
    }]
    set shown [usrail::report::show_limit $limit $unit]
    if {[llength $failing]} {
        set w [usrail::report::worst $limit $failing]
        set at [expr {[dict get $w bound] ? "at least " : ""}]
        return [dict create caught 1 line [format "%s breaks %s at %d of %d corners, worst %s%.4g %s at %s%s" \
            $id $shown [llength $failing] [llength $figs] $at [dict get $w value] $unit [dict get $w corner] \
            [expr {[dict get $w bound] ? " (runaway guard)" : ""}]]]
    }
    set w [usrail::report::worst $limit $figs]
    return [dict create caught 0 line [format "%s within its limit %s at every corner: worst %.4g %s at %s" \
        $id $shown [dict get $w value] $unit [dict get $w corner]]]
}
