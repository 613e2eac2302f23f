# `usrail check`: every spec row against the figures the runs left in build/, as a table
# per cell (corners by column, one line per view), then the one UNMET list.

package require fileutil
package require math::statistics

namespace eval usrail::report {}

# All figures of a cell's sign-off runs (planted-fault runs and sweeps keep theirs apart).
# The faults step's own count stays; the runs of each planted fault do not.
proc usrail::report::collect {cell} {
    return [collect_dir [usrail::build_dir $cell] [list [usrail::build_dir $cell faults]/*/* \
        [usrail::build_dir $cell sweep]/*]]
}

proc usrail::report::collect_dir {base {skip {}}} {
    if {![file isdirectory $base]} { return {} }
    set figures {}
    foreach f [lsort [fileutil::findByPattern $base result.tcl]] {
        set apart 0
        foreach s $skip { if {[string match $s $f]} { set apart 1 } }
        if {$apart} { continue }
        lappend figures {*}[usrail::read_figures $f]
    }
    return $figures
}

proc usrail::report::where {figs key value} {
    return [lmap f $figs {expr {[dict get $f $key] eq $value ? $f : [continue]}}]
}

# The Monte Carlo runs among figures (those with a run number).
proc usrail::report::mc_runs {figs} {
    return [lmap f $figs {expr {[dict get $f mc] ne "" ? $f : [continue]}}]
}

# The comparison a row's figures are ranked by: its limit, or the largest first where
# it sets none.
proc usrail::report::direction {limit} {
    return [expr {$limit eq "none" ? {<= 0} : $limit}]
}

proc usrail::report::within {limit value} {
    lassign $limit op bound
    switch -- $op {
        <= { return [expr {$value <= $bound}] }
        >= { return [expr {$value >= $bound}] }
        == { return [expr {$value == $bound}] }
    }
}

# The worst figure against a limit: largest for <=, smallest for >=, any miss for ==.
proc usrail::report::worst {limit figs} {
    set op [lindex $limit 0]
    set pick {}
    foreach f $figs {
        set v [dict get $f value]
        if {$pick eq ""} { set pick $f; continue }
        set pv [dict get $pick value]
        if {($op eq "<=" && $v > $pv) || ($op eq ">=" && $v < $pv) ||
            ($op eq "==" && ![within $limit $v])} { set pick $f }
    }
    return $pick
}

proc usrail::report::margin {limit value} {
    lassign $limit op bound
    if {$op eq "==" || $bound == 0} { return "-" }
    set m [expr {$op eq "<=" ? ($bound - $value) / abs(double($bound)) : ($value - $bound) / abs(double($bound))}]
    return [format %+.1f%% [expr {100.0 * $m}]]
}

# Figures are stored in SI units; limits are written in the row's unit. The quotient is
# rounded to 12 digits (ngspice prints 6), so a figure at the limit is at it: 3e-7 s is
# 300 ns, not 299.99999999999994 ns that fails >= 300.
proc usrail::report::in_unit {row value} {
    return [expr {double([format %.12g [expr {$value / [usrail::spec::unit_scale [dict get $row unit]]}]])}]
}

proc usrail::report::show {value unit} {
    if {$value eq ""} { return "-" }
    # a negative zero (ngspice prints -0 for a current of nothing) reads 0
    if {$value == 0} { return 0 }
    return [format %.4g [expr {$value / [usrail::spec::unit_scale $unit]}]]
}

proc usrail::report::show_limit {limit unit} {
    if {$limit eq "none"} { return "none" }
    return "[lindex $limit 0][lindex $limit 1] $unit"
}

# Status of one row (or one view of it) from its figures and the runs it expects.
# Returns {status S worst FIG missing {...} why REASON drift REASON}.
# stale: figures of this line whose inputs moved since their run (each with its `stale`
# reason); they are not judged, and any of them leaves the line UNMET.
# A figure, fresh or stale, that carries `drift` (see freshness) comes from a view whose
# calibration no longer holds: rerunning it would not mend it, so the line FAILs with
# that reason, in `drift` too (a calculation that reads the line fails with it).
proc usrail::report::judge {row figs expected {stale {}}} {
    set j [judge_stale $row [judge_fresh $row $figs $expected] $stale]
    set drift [drift_why [concat $figs $stale]]
    dict set j drift $drift
    if {$drift ne ""} {
        dict set j status [expr {[dict get $row kind] eq "stretch" ? "fail" : "FAIL"}]
        dict set j why $drift
    }
    return $j
}

# One line for the drifted figures among figs ("" when none): the corners of each
# cause, e.g. "behavioural parameters of tt27, ss85 were fitted on another transistor view
# (...): rerun 'usrail calibrate rclamp'".
proc usrail::report::drift_why {figs} {
    set causes {}
    foreach f $figs {
        if {![dict exists $f drift]} { continue }
        dict lappend causes [dict get $f drift] [dict get $f corner]
    }
    return [join [lmap {cause corners} $causes {
        usrail::beh::drift_words [lsort -unique $corners] $cause
    }] "; "]
}

# The line judged on its fresh figures, made UNMET (stale for a stretch row) by any stale one.
proc usrail::report::judge_stale {row j stale} {
    if {![llength $stale]} { return $j }
    set what [lsort -unique [concat {*}[lmap f $stale {split [dict get $f stale] ,}]]]
    set where [lsort -unique [lmap f $stale {dict get $f corner}]]
    set at [expr {$where eq "-" ? "" : " at [join $where {, }]"}]
    dict set j why "stale: [join [lmap w $what {string trim $w}] {, }] changed since the run ([llength $stale] figure(s)$at); rerun"
    dict set j status [expr {[dict get $row kind] eq "stretch" ? "stale" : "UNMET"}]
    return $j
}

proc usrail::report::judge_fresh {row figs expected} {
    set missing {}
    foreach corner $expected {
        if {![llength [where $figs corner $corner]]} { lappend missing $corner }
    }
    set stretch [expr {[dict get $row kind] eq "stretch"}]
    if {![llength $figs]} {
        set status [expr {$stretch ? "not-measured" : "UNMET"}]
        return [dict create status $status worst {} missing $missing why "not measured yet"]
    }
    set limit [dict get $row limit]
    if {$limit eq "none"} {
        return [dict create status measured worst [worst [direction $limit] $figs] missing $missing why ""]
    }
    set w [worst $limit $figs]
    set ok [within $limit [in_unit $row [dict get $w value]]]
    set why [expr {$ok ? "" : "worst [show [dict get $w value] [dict get $row unit]] [dict get $row unit] at [dict get $w corner]/[dict get $w view] misses [show_limit $limit [dict get $row unit]]"}]
    # a lower bound (a run stopped by its guard) under a <= limit proves nothing: the
    # true figure is higher, by how much the run did not see
    if {$ok && [lindex $limit 0] eq "<="} {
        set bounds [lmap f $figs {expr {[marker $f] ne "" ? $f : [continue]}}]
        if {[llength $bounds]} {
            set b [lindex $bounds 0]
            set ok 0
            set why "only a lower bound, [show [dict get $b value] [dict get $row unit]] [dict get $row unit], at [dict get $b corner]/[dict get $b view]: the true figure is higher"
        }
    }
    if {[llength $missing]} {
        set ok 0
        set why "no figure at [join $missing {, }]"
    }
    set status [expr {$ok ? "PASS" : "FAIL"}]
    if {$stretch} { set status [string tolower $status] }
    return [dict create status $status worst $w missing $missing why $why]
}

# A judged line keeps the figures it was judged on, for the table and the summaries.
proc usrail::report::judged_line {row figs expected {stale {}}} {
    return [dict merge [judge $row $figs $expected $stale] [dict create figs $figs stale $stale]]
}

# stale: figures whose inputs moved (see freshness); they stand apart, line by line.
# Calculated rows come last: their figures are derived from the other rows' lines
# (lib/usrail/calc.tcl), and inherit their staleness.
# selection: the corners judged ({} all): rows expect figures there only, and figures at
# other corners are left out.
proc usrail::report::judge_cell {spec cell figures {stale {}} {selection {}}} {
    set judged {}
    set rows [usrail::spec::rows_of_cell $spec $cell]
    set figures [at_corners $figures $selection]
    set stale [at_corners $stale $selection]
    dict for {id row} $rows {
        if {[dict get $row bench] eq "calc"} { continue }
        set mine [where $figures row $id]
        set old [where $stale row $id]
        if {![usrail::spec::is_sim_row $row]} {
            dict set judged [list $id -] [judged_line $row $mine {} $old]
            continue
        }
        foreach view [dict get $row views] {
            set here [where $mine view $view]
            set was [where $old view $view]
            dict set judged [list $id $view] [judged_line $row [where $here mc ""] \
                [usrail::spec::pick [dict get $row corners] $selection] [where $was mc ""]]
            set mm [usrail::spec::mismatch_corners $row $view]
            if {[llength $mm]} {
                dict set judged [list $id "$view mm"] [judged_line $row [mc_runs $here] \
                    [usrail::spec::pick $mm $selection] [mc_runs $was]]
            }
        }
    }
    set ctx [dict create lines $judged params [cell_params $cell]]
    dict for {id row} $rows {
        if {[dict get $row bench] ne "calc"} { continue }
        set d [usrail::calc::derive [dict get $row calc] $ctx]
        set j [judged_line $row [lmap f [dict get $d figures] {dict set f row $id}] [dict get $d expected]]
        # a line it reads drifted from its calibration: the calculation fails with it
        if {[dict get $d drift] ne ""} {
            dict set j status [expr {[dict get $row kind] eq "stretch" ? "fail" : "FAIL"}]
            dict set j why [dict get $d drift]
            dict set j drift [dict get $d drift]
        } elseif {[dict get $d stale] ne ""} {
            dict set j status [expr {[dict get $row kind] eq "stretch" ? "stale" : "UNMET"}]
            dict set j why "stale [dict get $d stale]"
        } elseif {[string toupper [dict get $j status]] eq "FAIL" && [dict get $d why] ne ""} {
            dict set j why [dict get $d why]
        }
        dict set judged [list $id -] $j
    }
    return $judged
}

# The figures at the selected corners ({} all), and those of no corner (a layout step's).
proc usrail::report::at_corners {figures selection} {
    if {![llength $selection]} { return $figures }
    return [lmap f $figures {expr {[dict get $f corner] in [concat - $selection] ? $f : [continue]}}]
}

# A cell's parameters, for the calculations that read one (param:NAME).
proc usrail::report::cell_params {cell} {
    return [dict get [usrail::cell::load $cell] params]
}

proc usrail::report::row_line {row id view j corners} {
    set unit [dict get $row unit]
    set cells [list $id [expr {$view eq "-" ? "" : $view}] \
        [show_limit [dict get $row limit] $unit] [show_limit [dict get $row brief] $unit]]
    set lim [direction [dict get $row limit]]
    foreach c $corners {
        set at [where [dict get $j figs] corner $c]
        set f [expr {[llength $at] ? [worst $lim $at] : ""}]
        if {$f eq "" && [llength [where [dict get $j stale] corner $c]]} {
            lappend cells stale
            continue
        }
        lappend cells [expr {$f eq "" ? "-" : "[show [dict get $f value] $unit][marker $f]"}]
    }
    set w [dict get $j worst]
    if {$w eq ""} {
        lappend cells - -
    } else {
        set at [expr {[dict get $w corner] eq "-" ? "" : " @[dict get $w corner]"}]
        lappend cells "[show [dict get $w value] $unit][marker $w]$at"
        lappend cells [expr {[dict get $row limit] eq "none" ? "-" : [margin [dict get $row limit] [in_unit $row [dict get $w value]]]}]
    }
    lappend cells [dict get $j status]
    return $cells
}

# A figure with a note (a run stopped by its runaway guard) is a lower bound: marked '*'.
proc usrail::report::marker {fig} {
    return [expr {[string match "*lower bound*" [dict get $fig note]] ? "*" : ""}]
}

# Mean, sigma and worst run of every Monte Carlo line, per corner.
proc usrail::report::mismatch_summary {spec cell judged} {
    dict for {key j} $judged {
        lassign $key id view
        if {![string match "* mm" $view]} { continue }
        set row [usrail::spec::row $spec $cell $id]
        set unit [dict get $row unit]
        foreach c [dict get $row mismatch] {
            set at [where [dict get $j figs] corner $c]
            if {![llength $at]} { continue }
            set values [lmap f $at {in_unit $row [dict get $f value]}]
            set w [worst [dict get $row limit] $at]
            set sigma [expr {[llength $values] > 1 ? [math::statistics::stdev $values] : 0.0}]
            usrail::say [format "mismatch %s %s %s: %d runs, mean %.4g %s, sigma %.3g %s, worst %.4g %s (run %s)" \
                $id [lindex $view 0] $c [llength $values] [math::statistics::mean $values] $unit \
                $sigma $unit [in_unit $row [dict get $w value]] $unit [dict get $w mc]]
        }
    }
}

proc usrail::report::format_table {lines} {
    set widths {}
    foreach line $lines {
        set i 0
        foreach c $line {
            set w [string length $c]
            if {[llength $widths] <= $i} { lappend widths $w } elseif {$w > [lindex $widths $i]} { lset widths $i $w }
            incr i
        }
    }
    set text ""
    foreach line $lines {
        set out ""
        foreach c $line w $widths { append out [format "%-*s  " $w $c] }
        append text [string trimright $out] \n
    }
    return $text
}

proc usrail::report::print_table {lines} {
    usrail::say [string trimright [format_table $lines] \n]
}

proc usrail::report::cell_table {spec cell judged figures {selection {}}} {
    set corners [usrail::spec::pick [dict keys [dict get $spec corners]] $selection]
    set lines [list [list row view limit brief {*}$corners worst margin status]]
    dict for {key j} $judged {
        lassign $key id view
        lappend lines [row_line [usrail::spec::row $spec $cell $id] $id $view $j $corners]
    }
    usrail::say "== $cell"
    print_table $lines
    mismatch_summary $spec $cell $judged
    if {[llength [lmap f $figures {expr {[marker $f] ne "" ? 1 : [continue]}}]]} {
        usrail::say "* lower bound: the run was stopped by its runaway guard"
    }
}

# Splits a cell's figures into {fresh stale}: a stale figure's inputs (its netlist,
# layout, parameters, bench, corner or tools) are no longer what its run read; it
# carries the reason in `stale`. A behavioural figure, fresh or stale, whose corner's
# parameters no longer hold for the transistor view and model they were fitted on and for
# (usrail::beh::drift_cause) carries that cause in `drift`: a rerun would not mend it.
proc usrail::report::freshness {spec cell figures} {
    usrail::inputs::forget
    set info [usrail::cell::load $cell]
    set fresh {}
    set stale {}
    set causes {}
    foreach f $figures {
        if {[dict get $f view] eq "behavioural"} {
            set c [dict get $f corner]
            if {![dict exists $causes $c]} {
                dict set causes $c [expr {[dict exists $spec corners $c]
                    ? [usrail::beh::drift_cause $info $c [dict get $spec corners $c]]
                    : "cannot be checked: corner $c is not in the spec"}]
            }
            if {[dict get $causes $c] ne ""} { dict set f drift [dict get $causes $c] }
        }
        set why [usrail::inputs::changed $spec $info $f]
        if {$why eq ""} { lappend fresh $f } else { lappend stale [dict merge $f [dict create stale $why]] }
    }
    return [list $fresh $stale]
}

# Prints the tables and the UNMET list; returns the exit code of `usrail check`.
# selection: the corners judged ({} all); a check of some corners says so, and a released
# spec is only ever checked at all of them.
proc usrail::report::check {spec cells {selection {}}} {
    set partial [expr {[llength $selection] && [llength $selection] < [dict size [dict get $spec corners]]}]
    if {$partial && [dict get $spec released]} {
        usrail::fail "check: the spec is released: it is checked at every corner, not at [join $selection {, }]"
    }
    if {$partial} {
        usrail::say "judged at [llength $selection] of [dict size [dict get $spec corners]] corners ([join [usrail::spec::in_spec_order $spec $selection] {, }]): the figures at the others are not judged"
    }
    set unmet {}
    foreach cell $cells {
        lassign [freshness $spec $cell [collect $cell]] figures stale
        set judged [judge_cell $spec $cell $figures $stale $selection]
        cell_table $spec $cell $judged [at_corners $figures $selection] $selection
        usrail::say ""
        dict for {key j} $judged {
            lassign $key id view
            set row [usrail::spec::row $spec $cell $id]
            if {[dict get $row kind] ne "binding" || [dict get $j status] eq "PASS"} { continue }
            set label [expr {$view eq "-" ? $id : "$id ($view)"}]
            lappend unmet [list $label $cell [dict get $j status] [dict get $j why]]
        }
    }
    usrail::say "UNMET ([llength $unmet]):"
    foreach u $unmet {
        lassign $u label cell status why
        usrail::say "  $label  \[$cell\]  $status: $why"
    }
    set released [dict get $spec released]
    usrail::say "release: [expr {$released ? {released: any binding miss fails} : {not released: misses are listed, not failed}}][expr {$partial ? {; a check of some corners only} : {}}]"
    return [expr {$released && [llength $unmet] ? 1 : 0}]
}
