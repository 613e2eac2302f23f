# `usrail datasheet FOLDER [--out FILE]`: the datasheet page that compares the variants
# of a cell folder built with different detectors (cells/rclamp: rclamp_mos, rclamp_mim,
# rclamp_mom), written from the figures the runs left in build/ (only fresh ones: a
# figure whose inputs moved is stale, as `check` says). Columns MOS / MIM / MOM and the
# reference paper's 65 nm figures (000_f339bd3a81c155b3.txt, Tables 2, 6, 7 and 8);
# the drawn MOM's estimates against its extraction; the MOS detector's C-V. A figure the
# page needs and the build lacks stops it with a one-line reason: nothing is typed in.

namespace eval usrail::datasheet {
    # column order, by the cells' `detector` parameter
    variable order {mos mim mom}
    variable titles {mos MOS mim MIM mom MOM}
    # The reference paper's figures at 65 nm (Chiu and Ker, Microelectronics Reliability
    # 54 (2014) 64-70), each with its table: facts of the paper, quoted, not measured here.
    variable paper {
        detector_c      {2 pF each (Tables 1, 3)}
        detector_area   {NMOS cap 34 x 37 um; MIM 34 x 34 um; MOM 36 x 37 um, MY = 3 (Tables 2, 3)}
        detector_leak   {NMOS cap 50.9 uA at 25 C, 57.6 uA at 125 C (1 V, 2.0 nm oxide); MIM and MOM under 20 pA (Table 6)}
        leak_standby    {clamp with NMOS cap 828 uA at 25 C, 1.51 mA at 125 C; with MOM cap 358 nA at 25 C, 1.91 uA at 125 C (Table 7)}
        mom_eq1_err     {12-15 % (Table 8)}
        mom_eq2_err     {2-6 % (Table 8)}
    }
}

proc usrail::datasheet::command {spec argv} {
    if {![llength $argv] || [string match --* [lindex $argv 0]]} {
        usrail::fail "datasheet needs a cell folder: usrail datasheet FOLDER \[--out FILE\]"
    }
    set argv [lassign $argv folder]
    set cells [usrail::cell::of_folder $folder]
    if {![llength $cells]} { usrail::fail "datasheet: no cell folder cells/$folder" }
    set out [file join [file dirname [usrail::cell::dir [lindex $cells 0]]] $folder doc datasheet.md]
    set opts [usrail::parse_options $argv [dict create out $out]]
    set page [page $spec $folder [columns $cells]]
    usrail::write_text [dict get $opts out] $page
    usrail::say $page
    usrail::say "datasheet $folder -> [dict get $opts out]"
    return 0
}

# {DETECTOR CELL PARAMS} per cell, in the page's order; every cell must have a detector
# parameter.
proc usrail::datasheet::columns {cells} {
    variable order
    set by {}
    foreach cell $cells {
        set p [dict get [usrail::cell::load $cell] params]
        if {![dict exists $p detector]} { usrail::fail "datasheet: cell $cell has no detector parameter to compare by" }
        dict set by [dict get $p detector] [list $cell $p]
    }
    return [lmap d $order {expr {[dict exists $by $d] ? [list $d {*}[dict get $by $d]] : [continue]}}]
}

# The fresh figures of a cell, collected once.
proc usrail::datasheet::figures {spec cell} {
    variable fresh
    if {![info exists fresh] || ![dict exists $fresh $cell]} {
        dict set fresh $cell [lindex [usrail::report::freshness $spec $cell [usrail::report::collect $cell]] 0]
    }
    return [dict get $fresh $cell]
}

# One figure, {value CORNER note N} of the row in view at corner ("-" for any), or the
# worst over every corner run (corner "worst"); a missing figure fails the page.
proc usrail::datasheet::figure {spec cell id view corner} {
    set row [usrail::spec::row $spec $cell $id]
    set figs [usrail::report::where [usrail::report::where [figures $spec $cell] row $id] mc ""]
    if {$view ne "-"} { set figs [usrail::report::where $figs view $view] }
    if {$corner ni {- worst}} { set figs [usrail::report::where $figs corner $corner] }
    if {![llength $figs]} {
        usrail::fail "datasheet: no fresh figure of $id for $cell[expr {$view eq {-} ? {} : " ($view)"}][expr {$corner in {- worst} ? {} : " at $corner"}]: run 'usrail signoff $cell' first"
    }
    set w [usrail::report::worst [usrail::report::direction [dict get $row limit]] $figs]
    return [dict create value [dict get $w value] corner [dict get $w corner] unit [dict get $row unit] \
        mark [usrail::report::marker $w] n [llength [lsort -unique [lmap f $figs {dict get $f corner}]]]]
}

# A figure as the page prints it: in its row's unit, or in unit when given.
proc usrail::datasheet::show {f {with_corner 0} {unit ""}} {
    if {$unit eq ""} { set unit [dict get $f unit] }
    set text "[usrail::report::show [dict get $f value] $unit][dict get $f mark] $unit"
    if {$with_corner && [dict get $f corner] ne "-"} { append text " @[dict get $f corner]" }
    return $text
}

# One table line: script gives a column's text, run with spec, detector and cell set.
proc usrail::datasheet::line {spec cells label paper script} {
    set out "| $label |"
    foreach c $cells {
        lassign $c detector cell
        append out " [apply [list {spec detector cell} $script ::usrail::datasheet] $spec $detector $cell] |"
    }
    return "$out $paper |"
}

proc usrail::datasheet::page {spec folder cols} {
    variable titles
    variable paper
    set head "| figure |"
    set rule "|---|"
    foreach c $cols {
        lassign $c detector cell
        append head " [dict get $titles $detector] (`$cell`) |"
        append rule "---|"
    }
    append head " paper, 65 nm |"
    append rule "---|"
    set worst_n [dict get [figure $spec [lindex $cols 0 1] leak_standby extracted worst] n]
    set lines [list "# $folder -- the detector three ways" "" \
        "Generated by `usrail datasheet $folder` from the sign-off's own figures (fresh ones only);" \
        "\"worst\" is the worst of the $worst_n corners run, extracted view unless said. The paper's" \
        "column quotes the reference (000_f339bd3a81c155b3.txt): 65 nm, a thin 2.0 nm gate oxide, an" \
        "SCR clamp behind the detector; its figures are for comparison, not measured here." "" \
        $head $rule]
    set p $paper
    lappend lines [line $spec $cols "detector C at 1.2 V, tt 27 C (the detector alone, schematic)" [dict get $p detector_c] {
        set t [show [figure $spec $cell detector_c schematic tt27]]
        if {$detector eq "mom"} { append t "; drawn, VX to VSS extracted: [show [figure $spec $cell mom_c_vx - -]]" }
        return $t
    }]
    lappend lines [line $spec $cols "detector C, least over VX = 0 to 1.2 V, tt 27 C" - {
        show [figure $spec $cell detector_c_low schematic tt27]
    }]
    lappend lines [line $spec $cols "detector area" [dict get $p detector_area] {
        show [figure $spec $cell detector_area - -]
    }]
    lappend lines [line $spec $cols "clamp area" - { show [figure $spec $cell area_total - -] }]
    lappend lines [line $spec $cols "detector leakage at 1.2 V: tt 27 C / ff 85 C / worst (schematic)" [dict get $p detector_leak] {
        join [list [show [figure $spec $cell detector_leak schematic tt27]] [show [figure $spec $cell detector_leak schematic ff85]] \
            [show [figure $spec $cell detector_leak schematic worst] 1]] " / "
    }]
    lappend lines [line $spec $cols "clamp leakage: tt 27 C / ff 85 C / worst" [dict get $p leak_standby] {
        join [list [show [figure $spec $cell leak_standby extracted tt27]] [show [figure $spec $cell leak_standby extracted ff85]] \
            [show [figure $spec $cell leak_standby extracted worst] 1]] " / "
    }]
    lappend lines [line $spec $cols "on-time at ss, worst (>= 300 ns)" - { show [figure $spec $cell on_time_ss extracted worst] 1 }]
    lappend lines [line $spec $cols "power-up peak, 1 us ramp, worst (<= 1 mA)" - { show [figure $spec $cell powerup_peak_i extracted worst] 1 uA }]
    lappend lines [line $spec $cols "peak rail voltage, 1 A pulse, worst (<= 3.6 V)" - { show [figure $spec $cell rail_peak_v extracted worst] 1 }]
    lappend lines {*}[sizing_note $spec $cols] "" {*}[mom_section $spec $cols] "" {*}[cv_section $spec $cols] "" {*}[model_note]
    return [join $lines \n]\n
}

# Each detector's capacitance at 1.2 V against the design value all were meant to share.
proc usrail::datasheet::sizing_note {spec cols} {
    variable titles
    set out {}
    foreach c $cols {
        lassign $c detector cell params
        set design [dict get $params detector_c]
        set ratio [expr {[dict get [figure $spec $cell detector_c schematic tt27] value] / $design}]
        if {abs($ratio - 1.0) <= 0.05} { continue }
        lappend out [format "%s: the detector holds %.2f x the design value (detector_c, %g pF) at 1.2 V, %.2f x at 0 V, where an event starts (doc/hand_analysis.md, \"The detector three ways\")." \
            [dict get $titles $detector] $ratio [expr {$design * 1e12}] \
            [expr {[dict get [figure $spec $cell detector_c_low schematic tt27] value] / $design}]]
    }
    return [expr {[llength $out] ? [concat [list ""] $out] : {}}]
}

# The drawn MOM: the paper's two estimates against Magic's extraction, signed.
proc usrail::datasheet::mom_section {spec cols} {
    variable paper
    lassign [lsearch -inline -index 0 $cols mom] - cell params
    if {$cell eq ""} { return {} }
    set fig {}
    foreach id {mom_c_eq1 mom_c_eq2 mom_c_term mom_c_vx} { dict set fig $id [figure $spec $cell $id - -] }
    set term [dict get $fig mom_c_term value]
    set g [usrail::momcap::geometry [dict create name $cell params $params]]
    set design [dict get $params detector_c]
    set out [list "## The drawn MOM (`$cell`): the paper's estimates against the extraction" "" \
        [format "FX = %s fingers, L = %s um, MY = %s layers from metal1, w = %s um, s = %s um, end gap %s um;" \
            [dict get $g fx] [dict get $g l] [dict get $g my] [dict get $g w] [dict get $g s] [dict get $g gap]] \
        "C_LY and C_AY from the Magic tech file's nominal coupling figures (lib/usrail/momcap.tcl)." "" \
        "| | capacitance | against the extraction | paper, 65 nm |" "|---|---|---|---|"]
    foreach {id label p} [list mom_c_eq1 "eq. (1), lateral + vertical" [dict get $paper mom_eq1_err] \
            mom_c_eq2 "eq. (2), plus the finger ends" [dict get $paper mom_eq2_err]] {
        set v [dict get $fig $id value]
        lappend out [format "| %s | %s | %+.2f %% | %s |" $label [show [dict get $fig $id]] \
            [expr {100.0 * ($v - $term) / $term}] $p]
    }
    lappend out "| Magic, between the MOM's two terminals (the cell alone) | [show [dict get $fig mom_c_term]] | - | - |"
    lappend out [format "| Magic, VX to VSS in the whole cell (the gate: within 10 %% of %s) | %s | %+.1f %% of the design value | - |" \
        "[format %g [expr {$design * 1e12}]] pF" [show [dict get $fig mom_c_vx]] \
        [expr {100.0 * ([dict get $fig mom_c_vx value] - $design) / $design}]]
    return $out
}

# The MOS detector's C-V at the corners its bench ran, from the bench's own points.
proc usrail::datasheet::cv_section {spec cols} {
    set cell [lindex [lsearch -inline -index 0 $cols mos] 1]
    if {$cell eq ""} { return {} }
    set curves {}
    foreach corner {tt27 ff85 ss85} {
        figure $spec $cell detector_c schematic $corner
        set out [usrail::read_text [usrail::build_dir $cell sim schematic bench_detector $corner run.out]]
        set pts [regexp -all -inline -line {^usrail cv (\S+) (\S+)\s*$} $out]
        if {![llength $pts]} { usrail::fail "datasheet: the detector bench of $cell at $corner printed no C-V points" }
        dict set curves $corner [lmap {- v c} $pts {list $v $c}]
    }
    set out [list "## The MOS detector's C-V (`$cell`, the detector alone, 1 MHz)" "" \
        "| VX (V) | [join [lmap c [dict keys $curves] {string cat "C at $c (pF)"}] { | }] |" \
        "|---|[string repeat ---| [dict size $curves]]"]
    set first [dict get $curves [lindex [dict keys $curves] 0]]
    for {set i 0} {$i < [llength $first]} {incr i} {
        set row "| [lindex $first $i 0] |"
        dict for {corner pts} $curves { append row [format " %.3f |" [expr {[lindex $pts $i 1] * 1e12}]] }
        lappend out $row
    }
    return $out
}

# What the models cannot show, read from the kit's nfet_01v8 cards (tt).
proc usrail::datasheet::model_note {} {
    set card [file join [usrail::kit::get root] libs.ref sky130_fd_pr spice sky130_fd_pr__nfet_01v8__tt.pm3.spice]
    if {![file readable $card]} { usrail::corner::nokit "no nfet_01v8 model card $card" }
    set text [usrail::read_text $card]
    set bins [regexp -all -line {^\.model\s} $text]
    set off [regexp -all -line {^\+\s*igcmod\s*=\s*0(?:\.0*)?\s*$} $text]
    set offb [regexp -all -line {^\+\s*igbmod\s*=\s*0(?:\.0*)?\s*$} $text]
    if {![regexp -line {^\+\s*toxe\s*=\s*\{?([0-9.]+(?:[eE][-+]?[0-9]+)?)} $text -> toxe]} {
        usrail::corner::nokit "no toxe in $card"
    }
    return [list "## What the simulation cannot see" "" \
        [format "The kit's nfet_01v8 cards (tt, %d bins) set igcmod = 0 in %d and igbmod = 0 in %d: no gate" $bins $off $offb] \
        [format "tunnelling is simulated, so a MOS detector's gate current reads 0; its oxide is %.3g nm (toxe)," [expr {$toxe * 1e9}]] \
        "twice the paper's 2.0 nm, where tunnelling gave 50.9 uA. The detector leakage above is junction" \
        "and subthreshold current only; the hand analysis (doc/hand_analysis.md) estimates the gap."]
}
