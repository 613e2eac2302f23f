# The sign-off of every clamp variant, end to end, and each way the tool must refuse a
# bad result.

# The clamp's variants: one folder, three cells, each signed off on its own.
set ::signoff_cells {rclamp_mim rclamp_mos rclamp_mom}
proc signoff_log {cell} { return [file join $::build_base signoff_$cell.out] }

# CI's short corner set (each row's worst corner, every extraction style but lrlc) with 8
# mismatch runs, for all three variants (about 4 min each of CPU on 8 cores);
# USRAIL_SIGNOFF=full runs the whole sign-off (15 corners, the spec's 40 mismatch runs),
# as `make signoff` does. The planted faults run at their rows' own corners either way.
set ::signoff_args [expr {[info exists ::env(USRAIL_SIGNOFF)] && $::env(USRAIL_SIGNOFF) eq "full"
    ? {} : {--corners ci --mc-runs 8}}]

# The three sign-offs side by side, each with every core: their single-threaded steps
# (layout, DRC, LVS, the ring check) overlap the others' simulations.
test signoff-1 {usrail signoff runs every step of every clamp variant and exits 0 before release} -body {
    set runs {}
    foreach cell $::signoff_cells {
        set log [signoff_log $cell]
        file mkdir [file dirname $log]
        # each run's output to its log; the pipe carries only its exit status, at its end
        dict set runs $cell [open |[list sh -c {"$@" > "$0" 2>&1; echo "exit $?"} $log \
            [file join $::repo bin usrail] signoff $cell {*}$::signoff_args] r]
    }
    set codes {}
    dict for {cell chan} $runs {
        set code 99
        regexp {^exit (\d+)$} [string trim [read $chan]] -> code
        close $chan
        if {$code != 0} { puts [usrail::read_text [signoff_log $cell]] }
        lappend codes $cell $code
    }
    set codes
} -result {rclamp_mim 0 rclamp_mos 0 rclamp_mom 0}

# The corners the sign-off ran: CI's short set, or all ({}).
proc signoff_corners {spec} {
    return [expr {[llength $::signoff_args] ? [usrail::spec::select_corners $spec ci] : {}}]
}

proc signoff_has {cell pattern} {
    return [regexp -line -- $pattern [usrail::read_text [signoff_log $cell]]]
}

test signoff-drc {DRC of the full deck is 0, every variant} -body {
    lmap cell $::signoff_cells { signoff_has $cell "^DRC of $cell: 0 errors \\(drc\\(full\\), flattened\\)\$" }
} -result {1 1 1}

test signoff-lvs {LVS matches uniquely with sizes, every variant (the MOM's fingers as the wiring of VX and VSS)} -body {
    lmap cell $::signoff_cells {
        signoff_has $cell "^LVS of $cell \\(GDS read back, ports VDD, VSS\\): circuits match uniquely, no property errors\$"
    }
} -result {1 1 1}

test signoff-guardring {the guard-ring check passes, every variant} -body {
    lmap cell $::signoff_cells { signoff_has $cell "^guard-ring check of $cell: GUARDRING PASS" }
} -result {1 1 1}

# Each planted fault caught by the check the brief names, for its reason; the width
# fault at the cell's own size (2400 um in 480 fingers, 48 dropped); capopen opens each
# variant's own detector; the MOM's floating finger set breaks its capacitance gate.
test signoff-faults {every planted fault of every variant is caught by its own check, at the cell's size} -body {
    set want {
        spacing drc {DRC: Metal1 spacing < 0.14 \(met1.2\) at .*, the planted place}
        width lvs {LVS property error on XMD: .*: w 2160(\.0)?/2400(\.0)?}
        guardring guardring {GUARDRING FAIL .*gates_outside=480}
        ringgap guardring {GUARDRING FAIL .*gates_outside=480}
        ring_float guardring {GUARDRING FAIL .*ring net not VSS \(floating\)}
        ring_far guardring {GUARDRING FAIL .*gates_outside=0 .*beyond LU distance}
        ring_ntap guardring {GUARDRING FAIL .*gates_outside=480}
        w10 rail_peak_v {rail_peak_v breaks <=3.6 V at 15 of 15 corners}
        capopen on_time_ss {on_time_ss breaks >=300 ns at 3 of 3 corners, worst 0 ns}
    }
    set out {}
    foreach cell $::signoff_cells {
        set faults $want
        if {$cell eq "rclamp_mom"} { lappend faults mom_float mom_c_design_err {mom_c_design_err breaks <=10 %: } }
        set bad {}
        foreach {fault check why} $faults {
            if {![signoff_has $cell "^fault $fault -> $check: caught \\($why"]} { lappend bad $fault }
        }
        set n [expr {[llength $faults] / 3}]
        lappend out $cell $bad [signoff_has $cell "^faults $cell: $n of $n caught\$"]
    }
    set out
} -result {rclamp_mim {} 1 rclamp_mos {} 1 rclamp_mom {} 1}

test signoff-figures {every row of every variant that has a bench got a figure at every corner and view} -body {
    set spec [usrail::spec::load]
    set gaps {}
    foreach cell $::signoff_cells {
        set judged [usrail::report::judge_cell $spec $cell [usrail::report::collect $cell] {} [signoff_corners $spec]]
        dict for {key j} $judged {
            set row [usrail::spec::row $spec $cell [lindex $key 0]]
            if {[dict get $row bench] eq "none"} { continue }
            if {[dict get $j status] eq "UNMET" || [llength [dict get $j missing]]} { lappend gaps "$cell $key" }
        }
    }
    set gaps
} -result {}

test signoff-binding {every binding row of every variant passes, the behavioural match among them (issue 11)} -body {
    set spec [usrail::spec::load]
    set out {}
    foreach cell $::signoff_cells {
        set judged [usrail::report::judge_cell $spec $cell [usrail::report::collect $cell] {} [signoff_corners $spec]]
        dict for {key j} $judged {
            set row [usrail::spec::row $spec $cell [lindex $key 0]]
            if {[dict get $row kind] eq "binding" && [dict get $j status] ne "PASS"} { lappend out "$cell [lindex $key 0]" }
        }
    }
    set out
} -result {}

test signoff-area {the area figures are the layout's bounding box and the detector's, non-zero, the detector inside the cell} -body {
    lmap cell $::signoff_cells {
        set figs [usrail::read_figures [usrail::build_dir $cell layout result.tcl]]
        set a [dict get [lindex [usrail::report::where $figs row area_total] 0] value]
        set d [dict get [lindex [usrail::report::where $figs row detector_area] 0] value]
        list [expr {$a > 0 && $a < 1}] [expr {$d > 0 && $d < $a}]
    }
} -result {{1 1} {1 1} {1 1}}

# The drawn MOM's figures: the paper's two estimates, Magic's extraction of the MOM alone
# and the capacitance between VX and VSS in the cell, and the gate on the design value.
test signoff-momcap {the MOM's estimates and extractions are measured, and the drawn capacitance meets its design value} -body {
    set figs [usrail::read_figures [usrail::build_dir rclamp_mom momcap result.tcl]]
    set v {}
    foreach f $figs { dict set v [dict get $f row] [dict get $f value] }
    set spec [usrail::spec::load]
    set judged [usrail::report::judge_cell $spec rclamp_mom [usrail::report::collect rclamp_mom] {} [signoff_corners $spec]]
    list [lsort [dict keys $v]] \
        [expr {[dict get $v mom_c_vx] > 1.8e-12 && [dict get $v mom_c_vx] < 2.2e-12}] \
        [expr {[dict get $v mom_c_term] < [dict get $v mom_c_vx]}] \
        [expr {[dict get $v mom_c_eq1] < [dict get $v mom_c_eq2]}] \
        [dict get $judged {mom_c_design_err -} status]
} -result {{mom_c_eq1 mom_c_eq2 mom_c_term mom_c_vx} 1 1 1 PASS}

# The comparison table, generated from this run's figures into the build folder (the
# committed page, cells/rclamp/doc/datasheet.md, is the full sign-off's).
test signoff-datasheet {usrail datasheet writes the MOS / MIM / MOM table from the sign-off's figures} -body {
    set out [file join $::build_base datasheet_rclamp.md]
    lassign [usrail_cli datasheet rclamp --out $out] code text
    set page [usrail::read_text $out]
    list $code [regexp -line {^\| figure \| MOS \(`rclamp_mos`\) \| MIM \(`rclamp_mim`\) \| MOM \(`rclamp_mom`\) \| paper, 65 nm \|$} $page] \
        [regexp -line {^\| detector C at 1\.2 V, tt 27 C .*\| 1\.99\d pF \| 2 pF; drawn, VX to VSS extracted: [12]\.\d+ pF \| 2 pF each \(Tables 1, 3\) \|$} $page] \
        [regexp -line {^\| eq\. \(1\), lateral \+ vertical \| [0-9.]+ pF \| [-+][0-9.]+ % \| 12-15 % \(Table 8\) \|$} $page] \
        [regexp -line {^\| 0 \| [0-9.]+ \| [0-9.]+ \| [0-9.]+ \|$} $page] \
        [regexp {igcmod = 0 in (\d+) and igbmod = 0 in \1} $page]
} -result {0 1 1 1 1 1}

test signoff-datasheet-missing {a folder whose figures are not all there: the page is refused, naming what is missing} -body {
    set b [scratch test_scratch datasheet_empty]
    usrail_cli_env [list USRAIL_BUILD $b] datasheet rclamp --out [file join $b page.md]
} -result {1 {usrail: datasheet: no fresh figure of leak_standby for rclamp_mos (extracted): run 'usrail signoff rclamp_mos' first}}

# The corner pairs the tool used, held against the spec: every run folder loads the
# FET section, R/C files and temperature of its corner, every extracted run the
# extraction of its corner's style, and every behavioural run its cell's parameter file
# of that corner.
test signoff-pairs {each run used its corner's FET section, R/C set, temperature, extraction style and behavioural parameters} -body {
    set spec [usrail::spec::load]
    set rcfiles {tt {res_nom cap_nom} ll {res_low cap_low} hh {res_high cap_high} hl {res_high cap_low} lh {res_low cap_high}}
    set bad {}
    set n 0
    foreach setup [concat {*}[lmap cell $::signoff_cells {fileutil::findByPattern [usrail::build_dir $cell] setup.spice}]] {
        if {[string match */sweep/* $setup] || [string match */test_scratch/* $setup]} { continue }
        set dir [file dirname $setup]
        # sim/VIEW/RUN/CORNER, or mc/VIEW/RUN/CORNER/partN
        set cname [file tail $dir]
        if {[string match part* $cname]} { set cname [file tail [file dirname $dir]] }
        set c [dict get $spec corners $cname]
        set s [usrail::read_text $setup]
        set lib [usrail::read_text [file join $dir corner.lib]]
        lassign [dict get $rcfiles [dict get $c rc]] res cap
        set ok [expr {[regexp -line "^\\.temp [dict get $c temp]\$" $s]
            && [regexp "parameters_fet_[dict get $c fet]\\.spice" $lib]
            && [regexp "parameters_$res\\.spice" $lib] && [regexp "parameters_$cap\\.spice" $lib]}]
        if {[string match */extracted/* $dir]} {
            set ok [expr {$ok && [regexp "/pex/[dict get $c rcx]/(rclamp_\\w+)\\.pex\\.spice" $s -> pc]
                && [string match "*/$pc/*" $dir]}]
        }
        if {[string match */behavioural/* $dir]} {
            set ok [expr {$ok && [regexp "/veriloga/params/(rclamp_\\w+)/$cname\\.spice" $s -> pc]
                && [string match "*/$pc/*" $dir]}]
        }
        if {!$ok} { lappend bad $dir }
        incr n
    }
    list [expr {$n > 60}] $bad
} -result {1 {}}

test signoff-tempco {each run's detector resistor carries its corner's temperature factor} -body {
    set spec [usrail::spec::load]
    set bad {}
    set n 0
    foreach dut [concat {*}[lmap cell $::signoff_cells {fileutil::findByPattern [usrail::build_dir $cell sim schematic] dut.spice}]] {
        incr n
        set c [dict get $spec corners [file tail [file dirname $dut]]]
        regexp -line {sky130_fd_pr__res_xhigh_po_0p35 l=([0-9.]+)} [usrail::read_text $dut] -> l
        set want [expr {0.0592 + (13.6 - 0.0592) * [usrail::corner::xhigh_factor $c]}]
        if {abs($l - $want) > 1e-3} { lappend bad "$dut: l=$l, want $want" }
    }
    list [expr {$n >= 18}] $bad
} -result {1 {}}

test signoff-mismatch {every mismatch corner of every row has its runs, in both transistor views, and they differ} -body {
    set spec [usrail::spec::load]
    set runs [lindex [concat [lrange $::signoff_args end end] [dict get $spec montecarlo runs]] 0]
    set bad {}
    foreach cell $::signoff_cells {
        set figs [usrail::report::collect $cell]
        dict for {id row} [usrail::spec::rows_of_cell $spec $cell] {
            if {![dict exists $row mismatch]} { continue }
            foreach view [dict get $row views] {
                foreach c [usrail::spec::mismatch_corners $row $view] {
                    if {[llength $::signoff_args] && $c ni [dict get $spec cornersets ci]} { continue }
                    set mine [lmap f [usrail::report::where [usrail::report::where [usrail::report::where $figs row $id] view $view] corner $c] {
                        expr {[dict get $f mc] ne "" ? [dict get $f value] : [continue]}
                    }]
                    if {[llength $mine] != $runs || [llength [lsort -unique $mine]] < 2} { lappend bad "$cell $id $view $c: [llength $mine]" }
                }
            }
        }
    }
    set bad
} -result {}

test signoff-wire {both wiring figures measured, from the nominal extraction, every variant} -body {
    lmap cell $::signoff_cells {
        set figs [usrail::read_figures [usrail::build_dir $cell wire result.tcl]]
        lmap f $figs {list [dict get $f row] [expr {[dict get $f value] > 0.01 && [dict get $f value] < 1.0}]}
    }
} -result {{{wire_r_vdd 1} {wire_r_vss 1}} {{wire_r_vdd 1} {wire_r_vss 1}} {{wire_r_vdd 1} {wire_r_vss 1}}}

# Each check must stop the tool with a one-line reason. The runs go to a scratch build so
# the sign-off figures above stay as they are.
proc scratch_build {name} {
    return [scratch test_scratch $name]
}

foreach {fault step pattern} {
    spacing   drc       {^usrail: DRC of rclamp_mim: [1-9][0-9]* errors}
    width     lvs       {^usrail: LVS of rclamp_mim does not match: .*property errors}
    guardring guardring {^usrail: guard-ring check of rclamp_mim: GUARDRING FAIL}
} {
    test refuse-$step "a $fault fault makes 'usrail $step' exit non-zero" -body {
        set b [scratch_build $fault]
        lassign [usrail_cli_env [list USRAIL_BUILD $b] layout rclamp_mim --fault $fault] code1
        lassign [usrail_cli_env [list USRAIL_BUILD $b] $step rclamp_mim --fault $fault] code2 out
        list $code1 $code2 [regexp -line -- $pattern $out] [file exists [file join $b rclamp_mim layout]]
    } -result {0 1 1 0}
}

test refuse-pex-sim {an extracted netlist that does not simulate fails the sim} -body {
    set b [scratch_build pex]
    file mkdir [file join $b rclamp_mim pex nom]
    file copy [case pex rclamp_broken.pex.spice] [file join $b rclamp_mim pex nom rclamp_mim.pex.spice]
    lassign [usrail_cli_env [list USRAIL_BUILD $b] sim rclamp_mim --view extracted --corners tt27] code out
    list $code [regexp -line {^usrail: sim rclamp_mim extracted: \d+ run\(s\) failed} $out] \
        [string match *bench_leakage/tt27* $out]
} -result {1 1 1}

test refuse-sim-missing-pex {no extracted netlist: the sim says to run pex first} -body {
    set b [scratch_build nopex]
    usrail_cli_env [list USRAIL_BUILD $b] sim rclamp_mim --view extracted
} -match glob -result {1 {usrail: no extracted netlist */rclamp_mim/pex/nom/rclamp_mim.pex.spice: run 'usrail pex rclamp_mim' first}}

test refuse-lvs-lostport {a GDS whose pins and labels are gone fails LVS: the read-back lost its ports} -body {
    set b [scratch_build lostport]
    lassign [usrail_cli_env [list USRAIL_BUILD $b] layout rclamp_mim] code1
    set gds [file join $b rclamp_mim layout rclamp_mim.gds]
    # text (5) and pin (16) shapes of li1..met5 removed: the cell has no port left
    exec [usrail::guardring::python] -c {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
for li in ly.layer_indexes():
    info = ly.get_info(li)
    if 67 <= info.layer <= 72 and info.datatype in (5, 16):
        ly.clear_layer(li)
ly.write(sys.argv[1])
} $gds
    lassign [usrail_cli_env [list USRAIL_BUILD $b] lvs rclamp_mim] code2 out
    list $code1 $code2 [regexp {^usrail: LVS of rclamp_mim: the GDS read back has lost port\(s\) VDD, VSS} $out]
} -result {0 1 1}

test sweep-1 {a sweep of W builds each point in its own folder; area and leakage grow with W} -body {
    set b [scratch_build sweep]
    lassign [usrail_cli_env [list USRAIL_BUILD $b] sweep rclamp_mim discharge_w 1000,2000 --corners tt27] code out
    set table [usrail::read_text [file join $b rclamp_mim sweep discharge_w.txt]]
    set lines [lrange [split [string trim $table] \n] 1 end]
    set area [lmap l $lines {lindex $l end}]
    set leak [lmap l $lines {lindex [split [lindex $l 1] @] 0}]
    list $code [llength $lines] [expr {[lindex $area 0] < [lindex $area 1]}] [expr {[lindex $leak 0] < [lindex $leak 1]}] \
        [file isdirectory [file join $b rclamp_mim sweep discharge_w=1000 sim schematic bench_leakage tt27]] \
        [regexp {discharge_nf=200|w=1000 l=0.25 nf=200} [usrail::read_text [file join $b rclamp_mim sweep discharge_w=1000 netlist rclamp_mim.spice]]]
} -result {0 2 1 1 1 1}

# Monte Carlo: a fixed seed repeats bit for bit, the runs of one loop differ, and a
# shorter loop's runs are the first runs of a longer one (why CI's runs are the first of
# the sign-off's).
test mc-repeat-1 {mismatch runs repeat bit for bit, differ from each other, and nest} -body {
    set spec [usrail::spec::load]
    set info [usrail::cell::load rclamp_mim]
    set base [scratch test_scratch mc_repeat]
    set netlist [usrail::cell::schematic $info [file join $base netlist]]
    set corner [usrail::spec::corner $spec ff85]
    set jobs {}
    foreach {name runs} {a 3 b 3 c 5} {
        lappend jobs [usrail::ngspice::prepare [file join $base $name] rclamp_mim bench_leakage \
            [dict get $spec conditions] schematic ff85 $corner $netlist {leak_standby i_supply} \
            [dict create runs $runs seed 11 first 1 part 0]]
    }
    usrail::jobs::run_all $jobs 3
    set v {}
    foreach {name runs} {a 3 b 3 c 5} {
        set r [usrail::ngspice::parse_mc [usrail::read_text [file join $base $name run.out]] i_supply $runs]
        dict set v $name [lmap x [dict get $r runs] {dict get $x i_supply}]
    }
    list [expr {[dict get $v a] eq [dict get $v b]}] [llength [lsort -unique [dict get $v c]]] \
        [expr {[lrange [dict get $v c] 0 2] eq [dict get $v a]}]
} -result {1 5 1}

# ---- where each figure came from -----------------------------------------------------------

test signoff-inputs {every figure of every variant's sign-off records the inputs of its kind, and check finds each fresh} -body {
    set spec [usrail::spec::load]
    set kinds $usrail::inputs::kinds
    set tools {sim ngspice sim_behavioural {ngspice openvaf} layout magic drc magic lvs {magic netgen} guardring klayout wire {}
        momcap magic faults {magic netgen klayout ngspice}}
    set bad {}
    set n 0
    foreach cell $::signoff_cells {
        set info [usrail::cell::load $cell]
        usrail::inputs::forget
        foreach f [usrail::report::collect $cell] {
            incr n
            set row [usrail::spec::row $spec $cell [dict get $f row]]
            set kind [expr {[usrail::spec::is_sim_row $row] ? "sim_[dict get $f view]" : [dict get $row bench]}]
            set want [dict get $kinds $kind]
            foreach t [dict get $tools [expr {[dict exists $tools $kind] ? $kind : [lindex [split $kind _] 0]}]] { lappend want tool:$t }
            if {[lsort [dict keys [dict get $f inputs]]] ne [lsort -unique [concat $want [expr {[dict get $f mc] ne "" ? "seed" : ""}]]]} {
                lappend bad "$cell [dict get $f row] $kind: [dict keys [dict get $f inputs]]"
            }
            set why [usrail::inputs::changed $spec $info $f]
            if {$why ne ""} { lappend bad "$cell [dict get $f row] [dict get $f corner]: stale ($why)" }
        }
    }
    list [expr {$n > 300}] [lrange $bad 0 4]
} -result {1 {}}

# A scratch copy of the repository (everything but build/ and .git/), to edit as a user would.
proc scratch_repo {name} {
    set dir [scratch test_scratch $name repo]
    foreach f [glob -directory $::repo *] {
        if {[file tail $f] ne "build"} { file copy $f $dir }
    }
    return $dir
}

# What check needs of a sign-off, copied to a scratch build: the figures and the inputs
# they name (GDS, extractions and their records).
proc copy_signoff {to} {
    set from [usrail::build_dir rclamp_mim]
    foreach f [concat [fileutil::findByPattern $from {result.tcl inputs.tcl *.pex.spice}] [list [file join $from layout rclamp_mim.gds]]] {
        set rel [fileutil::stripPath $from $f]
        if {[string match sweep/* $rel] || [string match faults/*/* $rel]} { continue }
        file mkdir [file join $to rclamp_mim [file dirname $rel]]
        file copy $f [file join $to rclamp_mim $rel]
    }
}

proc repo_cli {repo build args} {
    set code 0
    if {[catch {exec env USRAIL_BUILD=$build [file join $repo bin usrail] {*}$args 2>@1} out opts]} {
        set code [lindex [dict get $opts -errorcode] 2]
    }
    return [list $code $out]
}

proc line_of {text row view} {
    set l ""
    regexp -line "^$row\\s+$view\\s+.*\$" $text l
    return $l
}

test stale-params {the clamp resized after a sign-off, only tt27 rerun: every old figure of the row is stale, not PASS} -body {
    set copy [scratch_repo stale_params]
    set build [scratch test_scratch stale_params build]
    copy_signoff $build
    lassign [repo_cli $copy $build check rclamp_mim] code0 before
    set cf [file join $copy cells rclamp cell.tcl]
    set text [usrail::read_text $cf]
    regsub -line {^param discharge_w\s+\d+} $text {param discharge_w  20000} text
    regsub -line {^param discharge_l\s+[0-9.]+} $text {param discharge_l  0.15} text
    usrail::write_text $cf $text
    lassign [repo_cli $copy $build sim rclamp_mim --corners tt27] code1
    lassign [repo_cli $copy $build check rclamp_mim] code2 after
    set sch [line_of $after leak_standby schematic]
    list $code0 [regexp {\mstale\M} [line_of $before leak_standby schematic]] $code1 $code2 \
        [regexp {\mstale\M} $sch] [regexp {UNMET$} $sch] \
        [regexp {leak_standby \(schematic\)\s+\[rclamp_mim\]\s+UNMET: stale: [^\n]*params[^\n]*ff85} $after] \
        [regexp {leak_standby \(extracted\)\s+\[rclamp_mim\]\s+UNMET: stale: [^\n]*params} $after] \
        [regexp {area_total\s+\[rclamp_mim\]\s+UNMET: stale: [^\n]*params} $after]
} -result {0 0 0 0 1 1 1 1 1}

test stale-fault-layout {a fault layout leaves the good one alone; its GDS put in the good one's place makes every layout figure stale} -body {
    set copy [scratch_repo stale_fault]
    set build [scratch test_scratch stale_fault build]
    copy_signoff $build
    set gds [file join $build rclamp_mim layout rclamp_mim.gds]
    set good [usrail::inputs::file_print $gds]
    lassign [repo_cli $copy $build layout rclamp_mim --fault spacing] code1
    set kept [expr {[usrail::inputs::file_print $gds] eq $good}]
    lassign [repo_cli $copy $build check rclamp_mim] code2 out2
    file copy -force [file join $build rclamp_mim faults spacing layout rclamp_mim.gds] $gds
    lassign [repo_cli $copy $build check rclamp_mim] code3 out3
    set stale {}
    foreach row {drc_clean lvs_match guard_ring area_total pex_meets} {
        lappend stale [regexp "$row\\s+\\\[rclamp_mim\\\]\\s+UNMET: stale" $out3]
    }
    list $code1 $kept [regexp -line {^drc_clean\s.*PASS$} $out2] $code3 $stale \
        [regexp {rail_peak_v \(extracted\)\s+\[rclamp_mim\]\s+UNMET: stale: gds changed} $out3]
} -result {0 1 1 0 {1 1 1 1 1} 1}

# The runs of a Monte Carlo loop (parts of 5 runs, `reset` between runs, one seed per part)
# against 40 separately seeded processes of one run each: the same population, so mean and
# sigma agree within sampling error (means within 3 standard errors; the sigma ratio inside
# 0.6..1.67, wider than the 99 % range of an F ratio at 39/39 degrees of freedom).
test mc-stats-1 {a looped Monte Carlo draws the same population as separately seeded processes} -body {
    set spec [usrail::spec::load]
    set info [usrail::cell::load rclamp_mim]
    set base [scratch test_scratch mc_stats]
    set netlist [usrail::cell::schematic $info [file join $base netlist]]
    set corner [usrail::spec::corner $spec ff85]
    set args [list rclamp_mim bench_leakage [dict get $spec conditions] schematic ff85 $corner $netlist {leak_standby i_supply}]
    set looped {}
    set alone {}
    foreach mc [usrail::flow::mc_chunks 40 11] {
        lappend looped [usrail::ngspice::prepare [file join $base loop part[dict get $mc part]] {*}$args $mc]
    }
    for {set i 0} {$i < 40} {incr i} {
        lappend alone [usrail::ngspice::prepare [file join $base alone run$i] {*}$args \
            [dict create runs 1 seed [expr {5000 + 7 * $i}] first 1 part 0]]
    }
    usrail::jobs::run_all [concat $looped $alone] [usrail::core_count]
    set values {}
    foreach {name jobs} [list looped $looped alone $alone] {
        set v {}
        foreach job $jobs {
            set r [usrail::ngspice::parse_mc [usrail::read_text [file join [dict get $job dir] run.out]] \
                i_supply [dict get $job mc runs]]
            if {[llength [dict get $r problems]]} { error [dict get $r problems] }
            lappend v {*}[lmap x [dict get $r runs] {dict get $x i_supply}]
        }
        dict set values $name $v
    }
    set a [dict get $values looped]
    set b [dict get $values alone]
    set ma [math::statistics::mean $a]; set sa [math::statistics::stdev $a]
    set mb [math::statistics::mean $b]; set sb [math::statistics::stdev $b]
    set se [expr {sqrt(($sa * $sa + $sb * $sb) / 40.0)}]
    list [llength $a] [llength $b] [llength [lsort -unique $a]] \
        [expr {abs($ma - $mb) < 3 * $se ? "means agree" : "means differ: $ma vs $mb (se $se)"}] \
        [expr {$sa / $sb > 0.6 && $sa / $sb < 1.67 ? "sigmas agree" : "sigmas differ: $sa vs $sb"}]
} -result {40 40 40 {means agree} {sigmas agree}}
