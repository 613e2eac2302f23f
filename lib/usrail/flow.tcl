# The sub-commands. Each sign-off step writes its figures to result.tcl in its run folder
# and fails, with a one-line reason, when its check misses.

namespace eval usrail::flow {
    variable commands {sim layout drc lvs guardring pex wire momcap faults sweep check signoff datasheet calibrate}
    # the spec row each layout check feeds
    variable check_rows {drc drc_clean lvs lvs_match guardring guard_ring}
}

proc usrail::flow::dispatch {command argv} {
    variable commands
    if {$command ni $commands} {
        usrail::fail "unknown command '$command' (known: [join $commands {, }]; usrail --help)"
    }
    set spec [usrail::spec::load]
    if {$command eq "check"} {
        set cell ""
        if {[llength $argv] && ![string match --* [lindex $argv 0]]} { set argv [lassign $argv cell] }
        set opts [usrail::parse_options $argv {corners ""}]
        set cells [expr {$cell eq "" ? [spec_cells $spec] : [dict get [usrail::cell::load $cell] name]}]
        return [cmd_check $spec $cells [usrail::spec::select_corners $spec [dict get $opts corners]]]
    }
    if {$command eq "datasheet"} { return [usrail::datasheet::command $spec $argv] }
    if {$command eq "calibrate"} { return [usrail::calibrate::command $spec $argv] }
    if {![llength $argv] || [string match --* [lindex $argv 0]]} {
        usrail::fail "$command needs a cell (known: [join [usrail::cell::known] {, }])"
    }
    set argv [lassign $argv cell]
    set info [usrail::cell::load $cell]
    set defaults [dict create jobs [usrail::core_count]]
    if {$command in {sim signoff sweep pex}} { dict set defaults corners "" }
    if {$command in {sim signoff}} { dict set defaults mc-runs [dict get $spec montecarlo runs] }
    if {$command eq "sim"} { dict set defaults view schematic }
    if {$command in {layout drc lvs guardring}} { dict set defaults fault none }
    if {$command eq "sweep"} {
        if {[llength $argv] < 2 || [string match --* [lindex $argv 0]]} {
            usrail::fail "sweep needs a parameter and values: usrail sweep $cell PARAM V1,V2,..."
        }
        set argv [lassign $argv param values]
        dict set defaults layout yes
    }
    set opts [usrail::parse_options $argv $defaults]
    foreach {key min} {jobs 1 mc-runs 0} {
        if {[dict exists $opts $key] && (![string is integer -strict [dict get $opts $key]] || [dict get $opts $key] < $min)} {
            usrail::fail "--$key must be an integer >= $min"
        }
    }
    if {[dict exists $opts corners]} {
        dict set opts corners [usrail::spec::select_corners $spec [dict get $opts corners]]
    }
    usrail::kit::paths
    if {$command eq "sweep"} { return [cmd_sweep $spec $info $param $values $opts] }
    return [cmd_$command $spec $info $opts]
}

proc usrail::flow::spec_cells {spec} {
    return [usrail::spec::cells $spec]
}

proc usrail::flow::layout_dir {cell {fault none}} {
    set dir [layout_home $cell $fault]
    if {![file exists [file join $dir $cell.gds]]} {
        set opt [expr {$fault eq "none" ? "" : " --fault $fault"}]
        usrail::fail "no layout of $cell[fault_words $fault] in $dir: run 'usrail layout $cell$opt' first"
    }
    return $dir
}


# ---- simulation ------------------------------------------------------------------------

# Jobs for one view of a cell under base (a build folder): corner runs, and Monte Carlo
# runs where rows ask for mismatch (in the views that have it). netlist_of is a command
# prefix called with a corner's name and its dict (same, extracted, behavioural).
proc usrail::flow::sim_jobs {spec info view base netlist_of selection mc_runs} {
    set cell [dict get $info name]
    set jobs {}
    dict for {key plan} [usrail::spec::bench_plan $spec $cell] {
        if {$view ni [dict get $plan views]} { continue }
        usrail::ngspice::check_feeds $cell [dict get $plan bench] [dict get $plan feeds]
        set args [list $cell [dict get $plan bench] [dict get $plan conditions] $view]
        set bench_print [usrail::inputs::bench $cell [dict get $plan bench] [dict get $plan conditions]]
        foreach c [usrail::spec::pick [dict get $plan corners] $selection] {
            set corner [usrail::spec::corner $spec $c]
            set netlist [{*}$netlist_of $c $corner]
            set job [usrail::ngspice::prepare [file join $base sim $view $key $c] {*}$args \
                $c $corner $netlist [dict get $plan feeds]]
            lappend jobs [dict merge $job [dict create inputs \
                [sim_inputs $info $view $corner $netlist $bench_print 0]]]
        }
        if {!$mc_runs} { continue }
        foreach c [usrail::spec::pick [usrail::spec::mismatch_corners $plan $view] $selection] {
            set corner [usrail::spec::corner $spec $c]
            set netlist [{*}$netlist_of $c $corner]
            foreach mc [mc_chunks $mc_runs [dict get $spec montecarlo seed]] {
                set job [usrail::ngspice::prepare \
                    [file join $base mc $view $key $c part[dict get $mc part]] {*}$args \
                    $c $corner $netlist [dict get $plan feeds] $mc]
                set in [sim_inputs $info $view $corner $netlist $bench_print 1]
                lappend jobs [dict merge $job [dict create inputs [dict merge $in \
                    [dict create seed [dict get $mc seed]]]]]
            }
        }
    }
    return $jobs
}

# What a simulation run reads: the cell's parameters, its netlist (for the extracted view
# the RC extraction, with what that extraction's GDS was built from; for the behavioural
# view the corner's parameter file and the model source, with OpenVAF's version), the
# bench, the corner, and ngspice's version.
proc usrail::flow::sim_inputs {info view corner netlist bench_print mm} {
    if {$view eq "extracted"} {
        set in [usrail::inputs::of_pex [dict get $info name] [dict get $corner rcx]]
        dict set in netlist [usrail::inputs::file_print $netlist]
    } elseif {$view eq "behavioural"} {
        set in [dict merge [dict create params [usrail::inputs::params $info] \
            netlist [usrail::inputs::file_print $netlist] \
            model [usrail::inputs::file_print [usrail::beh::source [dict get $info name]]]] \
            [usrail::inputs::tools openvaf]]
    } else {
        set in [dict create params [usrail::inputs::params $info] \
            netlist [usrail::inputs::fingerprint [usrail::read_text $netlist]]]
    }
    dict set in bench $bench_print
    dict set in corner [usrail::inputs::corner $corner $mm]
    return [dict merge $in [usrail::inputs::tools ngspice]]
}

# Monte Carlo runs in processes of mc_chunk runs, side by side: part i is seeded with
# seed + i, its runs numbered on from the parts before. A rerun repeats bit for bit, and
# the first runs of a longer set are those of a shorter one (CI's 8 are the first 8 of
# the sign-off's 40).
namespace eval usrail::flow { variable mc_chunk 5 }

# The seed of the part that holds Monte Carlo run number `run` (1-based).
proc usrail::flow::mc_seed {seed run} {
    variable mc_chunk
    return [expr {$seed + ($run - 1) / $mc_chunk}]
}

proc usrail::flow::mc_chunks {runs seed} {
    variable mc_chunk
    set out {}
    for {set first 0; set part 0} {$first < $runs} {incr first $mc_chunk; incr part} {
        lappend out [dict create runs [expr {min($mc_chunk, $runs - $first)}] \
            seed [expr {$seed + $part}] first [expr {$first + 1}] part $part]
    }
    return $out
}

# netlist_of of each view: a netlist that is the same at every corner (the schematic);
# the RC extraction of the corner's style; the corner's behavioural parameter file.
proc usrail::flow::same {path corner_name corner} {
    return $path
}

proc usrail::flow::extracted {info corner_name corner} {
    return [usrail::cell::extracted_netlist $info $corner]
}

proc usrail::flow::behavioural {info corner_name corner} {
    return [usrail::beh::netlist $info $corner_name]
}

# Runs the jobs and writes each run's figures; returns the failures, one line each.
proc usrail::flow::run_sims {jobs njobs} {
    return [collect_sims $jobs [usrail::jobs::run_all [longest_first $jobs] $njobs]]
}

# The longest runs start first (lsort is stable: the plan's order otherwise), so the last
# to finish is a short one and the cores stay busy to the end: a Monte Carlo part of N
# transients before a single transient, a transient before an operating point. The cost
# is only an estimate for the order; every run still runs, in its own folder.
proc usrail::flow::longest_first {jobs} {
    set costed [lmap job $jobs {
        set text [usrail::read_text [file join [dict get $job dir] bench.spice]]
        set runs [expr {[llength [dict get $job mc]] ? [dict get $job mc runs] : 1}]
        list [expr {$runs * ([regexp -line {^\s*tran\s} $text] ? 10 : 1)}] $job
    }]
    return [lmap c [lsort -integer -decreasing -index 0 $costed] {lindex $c 1}]
}

proc usrail::flow::collect_sims {jobs codes} {
    set failures {}
    foreach job $jobs {
        set name [dict get $job name]
        set out [usrail::read_text [file join [dict get $job dir] run.out]]
        set feeds [dict get $job feeds]
        set wanted [lsort -unique [dict values $feeds]]
        set mc [dict get $job mc]
        if {[llength $mc]} {
            set r [usrail::ngspice::parse_mc $out $wanted [dict get $mc runs]]
        } else {
            set r [usrail::ngspice::parse $out $wanted]
        }
        set problems [dict get $r problems]
        set exit_ok [expr {[dict exists $r exit_ok] ? [dict get $r exit_ok] : 0}]
        if {[dict get $codes $name] ni $exit_ok} { lappend problems "ngspice exit code [dict get $codes $name]" }
        if {[llength $problems]} {
            lappend failures "$name: [join [lrange $problems 0 2] {; }]"
            continue
        }
        set base [dict create view [dict get $job view] corner [dict get $job corner]]
        set figures {}
        if {[llength $mc]} {
            set i [expr {[dict get $mc first] - 1}]
            foreach run [dict get $r runs] {
                incr i
                foreach {row m} $feeds { lappend figures [usrail::figure $row [dict get $run $m] {*}$base mc $i] }
            }
            usrail::say "  $name: mismatch runs [dict get $mc first] to $i"
        } else {
            foreach {row m} $feeds {
                lappend figures [usrail::figure $row [dict get $r figures $m] {*}$base note [usrail::ngspice::figure_note $r $m]]
            }
            set shown [lmap {m v} [dict get $r figures] {
                string cat "$m = $v" [expr {[dict exists $r notes $m] ? " ([dict get $r notes $m])" : ""}]
            }]
            usrail::say "  $name: [join $shown {, }] [dict get $r note]"
        }
        usrail::write_figures [dict get $job dir] $figures [dict get $job inputs]
    }
    return $failures
}

proc usrail::flow::cmd_sim {spec info opts} {
    set cell [dict get $info name]
    set view [dict get $opts view]
    if {$view ni $usrail::spec::views} {
        usrail::fail "unknown view '$view' (known: [join $usrail::spec::views {, }])"
    }
    # the schematic is one netlist for every corner; the extracted view has one per
    # style, the behavioural view one parameter file per corner
    switch $view {
        schematic   { set netlist_of [list same [usrail::cell::schematic $info]] }
        extracted   { set netlist_of [list extracted $info] }
        behavioural { set netlist_of [list behavioural $info] }
    }
    set jobs [sim_jobs $spec $info $view [usrail::build_dir $cell] $netlist_of \
        [dict get $opts corners] [dict get $opts mc-runs]]
    if {![llength $jobs]} { usrail::fail "no bench of $cell runs on view $view at those corners" }
    usrail::say "sim $cell $view: [llength $jobs] runs, [dict get $opts jobs] at a time"
    set failures [run_sims $jobs [dict get $opts jobs]]
    if {[llength $failures]} {
        usrail::fail "sim $cell $view: [llength $failures] run(s) failed: [join $failures { | }]"
    }
    return 0
}

# ---- layout and its checks ---------------------------------------------------------------

# --fault builds a planted fault, to see a check catch it by hand. It goes to the fault's
# own folder, build/CELL/faults/NAME/layout: the good layout and its figures stay.
proc usrail::flow::cmd_layout {spec info opts} {
    set cell [dict get $info name]
    set fault [fault_option $info $opts]
    set dir [usrail::fresh_dir [layout_home $cell $fault]]
    set area [layout_area [usrail::magic::build $info $dir $fault]]
    set figures [list [usrail::figure area_total $area]]
    # the detector's own box, where the layout script names one
    set box [usrail::magic::detector_box $cell $dir]
    if {[llength $box]} { lappend figures [usrail::figure detector_area [layout_area $box]] }
    if {$fault eq "none"} {
        usrail::write_figures $dir $figures [dict merge \
            [dict create params [usrail::inputs::params $info] layout_src [usrail::inputs::layout_src $cell] \
                gds [usrail::inputs::file_print [file join $dir $cell.gds]]] [usrail::inputs::tools magic]]
    }
    usrail::say "layout $cell[fault_words $fault]: [format {%.5f mm2} $area] -> [file join $dir $cell.gds]"
    return 0
}

proc usrail::flow::fault_option {info opts} {
    set fault [expr {[dict exists $opts fault] ? [dict get $opts fault] : "none"}]
    if {$fault ne "none" && ![dict exists $info faults $fault]} {
        usrail::fail "cell [dict get $info name] has no fault '$fault' (known: [join [dict keys [dict get $info faults]] {, }])"
    }
    return $fault
}

proc usrail::flow::fault_words {fault} {
    return [expr {$fault eq "none" ? "" : " with fault $fault"}]
}

# Where a layout and the checks run on it live: the cell's own folders, or a planted
# fault's (which `check` never reads).
proc usrail::flow::layout_home {cell fault {step layout}} {
    if {$fault eq "none"} { return [usrail::build_dir $cell $step] }
    return [usrail::build_dir $cell faults $fault $step]
}

proc usrail::flow::layout_area {bbox} {
    lassign $bbox x0 y0 x1 y1
    return [expr {($x1 - $x0) * ($y1 - $y0) * 1e-6}]
}

# The three layout checks share one verdict form: {pass 0|1  figure VALUE  line TEXT}.
proc usrail::flow::layout_check {info check layout_dir dir} {
    set cell [dict get $info name]
    switch $check {
        drc {
            set d [usrail::magic::drc $cell $layout_dir $dir]
            set n [dict get $d count]
            set eg [expr {$n ? ", e.g. [lindex [dict get $d why] 0]" : " (drc(full), flattened)"}]
            return [dict create pass [expr {$n == 0}] figure $n line "DRC of $cell: $n errors$eg"]
        }
        lvs {
            set netlist [usrail::magic::extract_lvs $cell $layout_dir $dir [dict get $info ports]]
            set v [usrail::netgen::lvs $cell $netlist [usrail::cell::schematic $info $dir lvs] $dir]
            set m [dict get $v match]
            set line [expr {$m ? "LVS of $cell (GDS read back, ports [join [dict get $info ports] {, }]): circuits match uniquely, no property errors"
                : "LVS of $cell does not match: [join [dict get $v reasons] {, }] (see [file join $dir report.out])"}]
            return [dict create pass $m figure $m line $line]
        }
        guardring {
            set v [usrail::guardring::check $cell [file join $layout_dir $cell.gds] $dir]
            set p [dict get $v pass]
            return [dict create pass $p figure $p line "guard-ring check of $cell: [dict get $v line]"]
        }
    }
    usrail::fail "cell $cell: unknown layout check '$check' (drc, lvs, guardring)"
}

# --fault runs the check on a planted fault's layout, in that fault's folder.
proc usrail::flow::run_layout_check {check info opts} {
    variable check_rows
    set cell [dict get $info name]
    set fault [fault_option $info $opts]
    set layout [layout_dir $cell $fault]
    set dir [usrail::fresh_dir [layout_home $cell $fault $check]]
    set v [layout_check $info $check $layout $dir]
    if {$fault eq "none"} {
        usrail::write_figures $dir [list [usrail::figure [dict get $check_rows $check] [dict get $v figure]]] \
            [check_inputs $info $check $layout]
    }
    if {![dict get $v pass]} { usrail::fail [dict get $v line][fault_words $fault] }
    usrail::say [dict get $v line][fault_words $fault]
    return 0
}

# A layout check reads the GDS (built from what the layout's record says) and, for LVS,
# the schematic; the ring check also reads the latch-up distance.
proc usrail::flow::check_inputs {info check layout} {
    set cell [dict get $info name]
    set in [usrail::inputs::of_layout $cell]
    dict set in gds [usrail::inputs::file_print [file join $layout $cell.gds]]
    switch $check {
        drc       { set tools magic }
        lvs       { set tools {magic netgen}; dict set in netlist [usrail::inputs::schematic $info] }
        guardring { set tools klayout; dict set in rules [usrail::inputs::rules] }
    }
    return [dict merge $in [usrail::inputs::tools $tools]]
}

proc usrail::flow::cmd_drc {spec info opts} { return [run_layout_check drc $info $opts] }
proc usrail::flow::cmd_lvs {spec info opts} { return [run_layout_check lvs $info $opts] }
proc usrail::flow::cmd_guardring {spec info opts} { return [run_layout_check guardring $info $opts] }

# ---- extraction --------------------------------------------------------------------------

# The extraction styles the selected corners are paired with (all corners when none);
# the nominal one always, for the wiring figures.
proc usrail::flow::rcx_styles {spec selection} {
    set corners [expr {[llength $selection] ? $selection : [dict keys [dict get $spec corners]]}]
    return [lsort -unique [concat nom [lmap c $corners {dict get [usrail::spec::corner $spec $c] rcx}]]]
}

# One RC extraction per extraction style, side by side: build/CELL/pex/RCX/.
proc usrail::flow::cmd_pex {spec info opts} {
    set cell [dict get $info name]
    set layout [layout_dir $cell]
    set jobs {}
    foreach rcx [rcx_styles $spec [dict get $opts corners]] {
        set dir [usrail::fresh_dir [file dirname [usrail::cell::pex_netlist $cell $rcx]]]
        lappend jobs [dict merge [usrail::magic::rc_job $cell $layout $dir \
            [usrail::corner::extract_style $rcx]] [dict create rcx $rcx]]
    }
    usrail::jobs::run_all $jobs [dict get $opts jobs]
    foreach job $jobs {
        set style [usrail::corner::extract_style [dict get $job rcx]]
        set netlist [usrail::magic::rc_netlist $cell [dict get $job dir] $style]
        set text [usrail::read_text $netlist]
        # what this extraction's GDS was built from: the extracted runs inherit it
        usrail::write_text [file join [dict get $job dir] inputs.tcl] [dict merge \
            [usrail::inputs::of_layout $cell] \
            [dict create gds [usrail::inputs::file_print [file join $layout $cell.gds]]] \
            [usrail::inputs::tools magic]]\n
        usrail::say "pex $cell $style: [regexp -all -line {^R} $text] resistors, [regexp -all -line {^C} $text] capacitors -> $netlist"
    }
    return 0
}

# The drawn MOM's figures (lib/usrail/momcap.tcl): the paper's estimates, the MOM cell
# extracted alone, and the capacitance between VX and VSS of the whole cell extracted.
proc usrail::flow::cmd_momcap {spec info opts} {
    set cell [dict get $info name]
    if {![has_rows $spec $cell momcap]} { usrail::fail "cell $cell has no row measured by momcap (no drawn MOM)" }
    set layout [layout_dir $cell]
    set dir [usrail::fresh_dir [usrail::build_dir $cell momcap]]
    set m [usrail::momcap::measure $info $layout $dir]
    usrail::write_figures $dir [lmap {row value} $m {usrail::figure $row $value}] [dict merge \
        [usrail::inputs::of_layout $cell] [dict create gds [usrail::inputs::file_print [file join $layout $cell.gds]] \
            tech [usrail::inputs::tech]] [usrail::inputs::tools magic]]
    usrail::say [format "momcap %s: eq. (1) %.4g pF, eq. (2) %.4g pF, extracted between its terminals %.4g pF; VX to VSS in the cell %.4g pF" \
        $cell {*}[lmap r {mom_c_eq1 mom_c_eq2 mom_c_term mom_c_vx} {expr {[dict get $m $r] * 1e12}}]]
    return 0
}

# Whether a cell has a row measured by bench (a step's name).
proc usrail::flow::has_rows {spec cell bench} {
    return [expr {[dict size [dict filter [usrail::spec::rows_of_cell $spec $cell] script {id row} {
        expr {[dict get $row bench] eq $bench}
    }]] > 0}]
}

# The wiring figures a cell declares, from its nominal RC extraction.
proc usrail::flow::cmd_wire {spec info opts} {
    set cell [dict get $info name]
    if {![dict size [dict get $info wires]]} { usrail::fail "cell $cell declares no wiring figure" }
    set pex [usrail::cell::pex_netlist $cell nom]
    if {![file exists $pex]} { usrail::fail "no nominal extraction $pex: run 'usrail pex $cell' first" }
    set base [usrail::fresh_dir [usrail::build_dir $cell wire]]
    set figures {}
    dict for {row w} [dict get $info wires] {
        set r [usrail::wire::resistance $pex [dict get $w port] [dict get $w gate] [file join $base $row]]
        lappend figures [usrail::figure $row [dict get $r ohms]]
        usrail::say [format "wire %s: %.4f Ohm from %s to %d terminals of the devices gated by %s (%d resistors)" \
            $row [dict get $r ohms] [dict get $w port] [dict get $r terminals] [dict get $w gate] [dict get $r resistors]]
    }
    usrail::write_figures $base $figures [dict merge [usrail::inputs::of_pex $cell nom] \
        [dict create netlist [usrail::inputs::file_print $pex]]]
    return 0
}

# ---- planted faults ----------------------------------------------------------------------

proc usrail::flow::cmd_faults {spec info opts} {
    set missed [usrail::faults::run $spec $info $opts]
    if {[llength $missed]} { usrail::fail "planted faults not caught: [join $missed {, }]" }
    return 0
}

# ---- sweep -------------------------------------------------------------------------------

# One cell parameter over a list of values, schematic view, each point in its own
# folder build/CELL/sweep/PARAM=VALUE/ (netlist, layout for the area, benches).
# Prints the worst figure of every simulated row per point, and the area.
proc usrail::flow::cmd_sweep {spec info param values opts} {
    set cell [dict get $info name]
    set points [split $values ,]
    if {![llength $points] || "" in $points} { usrail::fail "sweep: give values as V1,V2,..." }
    set jobs {}
    set layouts {}
    foreach v $points {
        set pinfo [usrail::cell::load $cell [dict create $param $v]]
        set base [usrail::fresh_dir [usrail::build_dir $cell sweep $param=$v]]
        set netlist [usrail::cell::schematic $pinfo [file join $base netlist]]
        lappend jobs {*}[sim_jobs $spec $pinfo schematic $base [list same $netlist] \
            [dict get $opts corners] 0]
        if {[string is true [dict get $opts layout]]} {
            lappend layouts $v [usrail::magic::build_job $pinfo [file join $base layout] none]
        }
    }
    usrail::say "sweep $cell $param = $values: [llength $jobs] runs, [llength [dict values $layouts]] layouts"
    set codes [usrail::jobs::run_all [concat $jobs [dict values $layouts]] [dict get $opts jobs]]
    set failures [collect_sims $jobs $codes]
    if {[llength $failures]} { usrail::fail "sweep: [llength $failures] run(s) failed: [join $failures { | }]" }
    set table [sweep_table $spec $cell $param $points $layouts]
    usrail::write_text [usrail::build_dir $cell sweep $param.txt] $table
    usrail::say $table
    return 0
}

proc usrail::flow::sweep_table {spec cell param points layouts} {
    set rows [dict keys [dict filter [usrail::spec::rows_of_cell $spec $cell] script {id row} {
        usrail::spec::is_sim_row $row
    }]]
    set lines [list [list $param {*}$rows area_mm2]]
    foreach v $points {
        set figs [usrail::report::collect_dir [usrail::build_dir $cell sweep $param=$v]]
        set line [list $v]
        foreach id $rows {
            set row [usrail::spec::row $spec $cell $id]
            set mine [usrail::report::where $figs row $id]
            if {![llength $mine]} { lappend line -; continue }
            set w [usrail::report::worst [usrail::report::direction [dict get $row limit]] $mine]
            lappend line "[usrail::report::show [dict get $w value] [dict get $row unit]][usrail::report::marker $w]@[dict get $w corner]"
        }
        if {[dict exists $layouts $v]} {
            set j [dict get $layouts $v]
            lappend line [format %.5f [layout_area [usrail::magic::build_result $cell [dict get $j dir]]]]
        } else {
            lappend line -
        }
        lappend lines $line
    }
    return [usrail::report::format_table $lines]
}

# ---- check and sign-off -----------------------------------------------------------------

# selection: the corners judged ({} all): a sign-off run on a short set is checked on it.
proc usrail::flow::cmd_check {spec cells {selection {}}} {
    return [usrail::report::check $spec $cells $selection]
}

# The whole sign-off of a cell, in order; --corners cuts the corners (CI's short set),
# --mc-runs the mismatch runs.
# Ends with where the time went, step by step (also in build/CELL/profile.txt).
proc usrail::flow::cmd_signoff {spec info opts} {
    set cell [dict get $info name]
    usrail::fresh_dir [usrail::build_dir $cell]
    set fault_free [dict merge $opts {fault none}]
    usrail::profile::step layout { cmd_layout $spec $info $fault_free }
    foreach step {drc lvs guardring} {
        usrail::profile::step $step { cmd_$step $spec $info $fault_free }
    }
    if {[has_rows $spec $cell momcap]} { usrail::profile::step momcap { cmd_momcap $spec $info $opts } }
    usrail::profile::step "sim schematic" { cmd_sim $spec $info [dict merge $opts {view schematic}] }
    usrail::profile::step pex { cmd_pex $spec $info $opts }
    if {[dict size [dict get $info wires]]} { usrail::profile::step wire { cmd_wire $spec $info $opts } }
    usrail::profile::step "sim extracted" { cmd_sim $spec $info [dict merge $opts {view extracted}] }
    usrail::profile::step "sim behavioural" { cmd_sim $spec $info [dict merge $opts {view behavioural}] }
    usrail::profile::step faults { cmd_faults $spec $info $opts }
    usrail::say ""
    set code [cmd_check $spec [list $cell] [dict get $opts corners]]
    set table [usrail::profile::table]
    usrail::write_text [usrail::build_dir $cell profile.txt] $table
    usrail::say "\nprofile of the sign-off ([dict get $opts jobs] jobs at a time):\n[string trimright $table]"
    return $code
}
