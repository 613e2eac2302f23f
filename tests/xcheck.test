# Twins of the sign-off's simulated and numeric figures (issue 7, part 4; issue 10: the
# three clamp variants and the detector's figures): every figure of each variant's table
# measured a second time, formulated differently, and held against the sign-off's own
# figure. A wrong figure (a factor of 2, a swapped edge or sense, a min taken for a max)
# shows up as a disagreement.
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
#   detector_c        AC at 1 MHz, Im(-i)/(2 pi f),     charge: slow ramps V +- 10 mV up
#   detector_c_low    13 biases, the last / the least   and back, C = (Q_up - Q_down) /
#                                                       (4 dV), the biases from the top
#   detector_leak     the source's DC current at 1.2 V  the current out of the detector's
#                                                       VSS port (0 V ammeter)
#   area_total        Magic's box of the top cell       KLayout: bounding box of every
#                                                       drawn shape of the GDS, merged
#   detector_area     the layout script's own record    KLayout: the detector's cells found
#                     of the detector's box             by what they are (ktwin.py area)
#   wire_r_vdd/vss    port's resistors cut out, 1 A     the whole extraction's resistors,
#                     into the port (lib/usrail/wire)   discharge fingers found by their
#                                                       channel, 1 A in at the tie
#   mom_c_term        capacitors VX-VSS of the MOM      ngspice AC on that netlist: VX
#                     cell's netlist, summed (text)     driven, every net held by its own
#                                                       source, the current into VSS's
#   mom_c_vx          the same on the flattened cell's  the same AC twin on the nominal RC
#                     capacitance extraction            extraction (devices out, resistors
#                                                       kept): another extraction
#   mom_c_eq1/eq2     closed forms, the tech file's     the same forms with coefficients
#                     coupling figures                  Magic extracts from drawn lines
#                                                       and plates (lib/usrail/momcap.tcl
#                                                       read against Magic itself)
#
# The extracted twins run at one corner each, the row's worst when this was written; the
# detector's at tt27 on the schematic (its only view). They run after signoff.test and
# read what the sign-off left (result.tcl files, netlists, the GDS, the extractions)
# through usrail::build_dir; every twin run has its own folder under
# build/CELL/twin/ (sim/, area/, wire/, momac/, momcoef/). No twin folder holds a
# result.tcl: the twins never feed the table.

usrail::kit::paths

namespace eval xt {
    # the clamp's variants, each signed off on its own (tests/signoff.test)
    variable cells {rclamp_mim rclamp_mos rclamp_mom}
    # The loosest agreement any twin may claim: a factor of 2 is 50 % off, min for max
    # or a swapped sense further still.
    variable max_tol 0.15
    # row -> the twin of its figure. corner: a corner of CI's short set (tt27 ff85 ss85
    # ssm40 sf85 fs85) where the row is at or near its worst, so the full sign-off and
    # CI's check the same corner (ESD peak: ssm40, within 1 % of the MIM cell's worst,
    # sfm40; where a sign-off did not run the corner, the worst corner it ran). tol: the
    # agreement asked for (measured when written: under 0.5 % for every figure; see
    # cells/rclamp/README.md). floor: an absolute agreement for figures that are 0 in
    # the models (detector_leak, below).
    variable sims {
        leak_standby     {bench twin/bench_leakage   measure i_dev_sum      view extracted corner sf85  tol 0.02}
        rail_peak_v      {bench twin/bench_esd_pulse measure vpeak_twin     view extracted corner ssm40 tol 0.02}
        rail_peak_v_10pf {bench twin/bench_esd_pulse measure vpeak_twin     view extracted corner ssm40 tol 0.02}
        powerup_peak_i   {bench twin/bench_powerup   measure i_peak_twin    view extracted corner sf85  tol 0.02}
        on_time_ss       {bench twin/bench_on_time   measure t_on_twin      view extracted corner ss85  tol 0.02}
        detector_c       {bench twin/bench_detector  measure c_det_twin     view schematic corner tt27  tol 0.02}
        detector_c_low   {bench twin/bench_detector  measure c_det_min_twin view schematic corner tt27  tol 0.02}
        detector_leak    {bench twin/bench_detector  measure i_det_twin     view schematic corner tt27  tol 0.02 floor 1e-15}
    }
    # detector_leak's floor, 1 fA: the detector benches' gmin (1e-15 S, the conductance
    # ngspice puts across every junction) at about 1 V. Currents under it say more about
    # the solver's settings than about the devices; here both formulations give zeros
    # (exact, or 4e-34 A: the MIM and the MOM have no DC path, the MOS cap's junctions
    # sit at 0 V with S, D and B on VSS, and the models have no gate tunnelling), 4
    # decades under the 20 pA the paper quotes. A factor of 2 of a zero is no error to
    # catch; a figure 100 floors (0.1 pA) off is caught.
    # Figures a twin computes again from the same data (exact up to rounding), or from
    # another extraction of it: their tolerance, by cell where a cell differs.
    #   detector_area, rclamp_mos: Magic's box of the generated MOS cap holds its pwell,
    #   which the GDS does not carry (0.055 um beyond the guard ring's psdm on each side:
    #   1.3 % of the area); the MIM pair and the MOM agree exactly.
    #   mom_c_vx: the RC extraction's VX has 0.8 % more capacitance to VSS than the
    #   capacitance extraction's (extresist's pieces of VX, 12.5 fF).
    variable steps {
        area_total    {kind area  step layout tol {* 0.005}}
        detector_area {kind area  step layout tol {* 0.005 rclamp_mos 0.02}}
        wire_r_vdd    {kind wire  step wire   tol {* 0.005}}
        wire_r_vss    {kind wire  step wire   tol {* 0.005}}
        mom_c_term    {kind momac step momcap tol {* 0.005} netlist mom drive VX sense {VSS}}
        mom_c_vx      {kind momac step momcap tol {* 0.02}  netlist pex drive VX sense {VSS VSUBS}}
        mom_c_eq1     {kind coef  step momcap tol {* 0.005}}
        mom_c_eq2     {kind coef  step momcap tol {* 0.005}}
    }
    # the order the runs start in, longest first (measured, 3 at a time: 11-14 s each for
    # the extracted transients, 4-5 s for the extracted operating points, 1 s or less for
    # the rest): the extracted transients of every cell, then the operating points, then
    # the small runs
    variable run_order {rail_peak_v rail_peak_v_10pf powerup_peak_i on_time_ss leak_standby
        mom_c_vx detector_c mom_c_eq1 area_total wire_r_vdd wire_r_vss mom_c_term}
    # conditions a twin needs when the spec does not give them: the step bound, and the
    # detector twin's ramps (10 mV each side of the bias, 1 us each way)
    variable defaults {max_steps 20000 twin_dv 0.01 twin_tr 1u}
    # runs at once: every core up to 8 (the file's budget is 90 s wall on 8 cores)
    variable jobs [expr {min(8, [usrail::core_count])}]
    # the MOM coefficient twin: line pairs this long, plate pairs of these sides (um)
    variable coef_len 100
    variable coef_plates {20 40}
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

# One line, both figures in it: "agree: ..." within tol (or, with a floor, when both lie
# within floor of each other: figures the models make 0), "differ: ..." otherwise.
proc xt::compare {what signoff twin tol {floor 0}} {
    variable max_tol
    if {$tol > $max_tol} { error "tolerance [expr {100 * $tol}] % is looser than [expr {100 * $max_tol}] %" }
    foreach v [list $signoff $twin] {
        if {![string is double -strict $v] || [catch {expr {abs($v) < 1e300}} finite] || !$finite} {
            return "differ: $what: sign-off '$signoff', twin '$twin' (not both finite numbers)"
        }
    }
    set d [reldiff $signoff $twin]
    set ok [expr {$d <= $tol || abs(double($signoff) - double($twin)) <= $floor}]
    set also [expr {$floor > 0 ? [format ", or within %.3g absolute" $floor] : ""}]
    return [format "%s: %s: sign-off %.6g, twin %.6g, %.3f %% apart (tolerance %.1f %%%s)" \
        [expr {$ok ? "agree" : "differ"}] $what $signoff $twin [expr {100 * $d}] [expr {100 * $tol}] $also]
}

# A twin's tolerance for a cell: {* DEFAULT CELL TOL ...}.
proc xt::tol_for {tols cell} {
    return [expr {[dict exists $tols $cell] ? [dict get $tols $cell] : [dict get $tols *]}]
}

# ---- reading netlists -----------------------------------------------------------------

# A node of a net: the net's own name (a port) or an extracted piece of it (NET.t3,
# NET.n12). The twins' own reading, not lib/usrail/wire.tcl's.
proc xt::on_net {node net} {
    return [expr {$node eq $net || [string match $net.* $node]}]
}

proc xt::net_of {node} {
    return [lindex [split $node .] 0]
}

# A SPICE value in farads or ohms: a number with an optional scale word (ngspice's).
proc xt::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {[regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$} $text -> num word]} {
        set word [string tolower $word]
        if {$word eq ""} { return [expr {double($num)}] }
        foreach {s f} $scales { if {[string match $s* $word]} { return [expr {$num * $f}] } }
    }
    error "not a SPICE value: '$text'"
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

# The AC deck of the MOM's capacitance twins (twin/cap_ac): every capacitor and resistor
# of an extraction (devices and subcircuit lines dropped), each net held at one of its
# nodes (the one named as the net, else its first piece): `drive` by Vdrive, the nets of
# `sense` through 0 V sources into usrail_sense (held by Vsense), every other net by an
# AC ground of its own. Returns {text TEXT caps N resistors N nets N sensed {NET ..}}.
proc xt::ac_deck {text drive sense} {
    regsub -all {\n\+} $text { } text
    set lines {}
    set nodes {}
    set count {C 0 R 0}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set kind [string toupper [string index [lindex $words 0] 0]]
        if {$kind ni {C R} || [llength $words] < 4} { continue }
        lappend lines [join [lrange $words 0 3] " "]
        dict incr count $kind
        foreach n [lrange $words 1 2] { dict set nodes $n 1 }
    }
    set holder {}
    foreach n [lsort [dict keys $nodes]] {
        if {$n eq "0"} { continue }
        set net [net_of $n]
        if {![dict exists $holder $net] || $n eq $net} { dict set holder $net $n }
    }
    if {![dict exists $holder $drive]} { error "no node of $drive among the capacitors" }
    set sensed {}
    set k 0
    dict for {net n} $holder {
        if {$net eq $drive} {
            lappend lines "Vdrive $n 0 dc 0 ac 1"
        } elseif {$net in $sense} {
            lappend lines "Vsense_[incr k] $n usrail_sense dc 0"
            lappend sensed $net
        } else {
            lappend lines "Vhold_[incr k] $n 0 dc 0 ac 0"
        }
    }
    if {![llength $sensed]} { error "no node of [join $sense {, }] among the capacitors" }
    lappend lines "Vsense usrail_sense 0 dc 0 ac 0"
    return [dict create text "* the extraction's C and R, each net held by a source\n[join $lines \n]\n" \
        caps [dict get $count C] resistors [dict get $count R] nets [dict size $holder] sensed $sensed]
}

# ---- the MOM's coefficients, drawn and extracted by Magic ----------------------------

# The Magic script: on each metal the MOM stacks, two lines coef_len long at the finger
# width, at the finger spacing and (when it differs) at the end gap; for each pair of
# metals, a plate over a plate at each side of coef_plates. Each structure is its own
# cell, extracted alone (nominal style, every capacitor kept); nets A and B.
proc xt::coef_script {g} {
    variable coef_len
    variable coef_plates
    set body "snap internal\nunits microns\nextract style ngspice()\nextract path .\n"
    append body [string map [list @W@ [dict get $g w] @LEN@ $coef_len] {
proc twin_cell {name} {
    cellname create $name
    load $name
}
proc twin_extract {name} {
    extract all
    ext2spice cthresh 0
    ext2spice -o $name.spice
    puts "XT_CELL $name"
}
proc twin_lines {name m s} {
    twin_cell $name
    box 0um 0um @LEN@um @W@um
    paint $m
    label A c $m
    box 0um [expr {@W@ + $s}]um @LEN@um [expr {2 * @W@ + $s}]um
    paint $m
    label B c $m
    twin_extract $name
}
proc twin_plates {name lo hi side} {
    twin_cell $name
    box 0um 0um ${side}um ${side}um
    paint $lo
    label A c $lo
    paint $hi
    label B c $hi
    twin_extract $name
}
}]
    for {set n 1} {$n <= [dict get $g my]} {incr n} {
        append body "twin_lines lat_m${n}_s metal$n [dict get $g s]\n"
        if {[dict get $g gap] != [dict get $g s]} { append body "twin_lines lat_m${n}_gap metal$n [dict get $g gap]\n" }
        if {$n < [dict get $g my]} {
            foreach side $coef_plates { append body "twin_plates ov_m${n}_$side metal$n metal[expr {$n + 1}] $side\n" }
        }
    }
    return $body
}

# The capacitance between nets A and B of one structure's netlist, in farads.
proc xt::coupling {dir name} {
    set file [file join $dir $name.spice]
    if {![file exists $file]} { error "Magic wrote no $name.spice (see [file join $dir run.out])" }
    set c 0.0
    set n 0
    foreach line [split [usrail::read_text $file] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp {^[Cc]} [lindex $words 0]] || [lsort [lrange $words 1 2]] ne {A B}} { continue }
        set c [expr {$c + [value [lindex $words 3]]}]
        incr n
    }
    if {!$n} { error "no capacitor between A and B in $file" }
    return $c
}

# What the drawn structures give: per metal n, lateral n s and n gap (F per um of facing
# edge), area n (F/um2, metal n+1 over metal n: the slope of C/side over side, which
# leaves out the plates' fringe) and fringe n (F per um of a plate's edge); and the
# paper's forms built from them, eq1 and eq2 (F).
proc xt::coef_twin {g dir} {
    variable coef_len
    variable coef_plates
    lassign $coef_plates a b
    set c {}
    set lat 0.0; set vert 0.0; set edge 0.0
    for {set n 1} {$n <= [dict get $g my]} {incr n} {
        set ls [expr {[coupling $dir lat_m${n}_s] / $coef_len}]
        set lg [expr {[dict get $g gap] != [dict get $g s] ? [coupling $dir lat_m${n}_gap] / $coef_len : $ls}]
        dict set c lateral $n s $ls
        dict set c lateral $n gap $lg
        set lat [expr {$lat + [dict get $g l] * ([dict get $g fx] - 1) * $ls}]
        set edge [expr {$edge + [dict get $g fx] * [dict get $g w] * $lg}]
        if {$n < [dict get $g my]} {
            set ca [expr {[coupling $dir ov_m${n}_$a] / $a}]
            set cb [expr {[coupling $dir ov_m${n}_$b] / $b}]
            set area [expr {($cb - $ca) / ($b - $a)}]
            dict set c area $n $area
            dict set c fringe $n [expr {($ca - $area * $a) / 4.0}]
            set vert [expr {$vert + [dict get $g l] * [dict get $g fx] * [dict get $g w] * $area}]
        }
    }
    return [dict merge $c [dict create eq1 [expr {$lat + $vert}] eq2 [expr {$lat + $vert + $edge}]]]
}

# ---- twin runs ---------------------------------------------------------------------------

# The sign-off's figure of a simulated row on a view at a corner (corner runs only), or
# its worst figure when it has none there: the figure dict, or an error when the sign-off
# left none at all. The corner is fixed rather than looked up as the worst, so that a
# figure made to look better than it is cannot hand the check to another corner.
proc xt::signoff_at {spec figs cell id view corner} {
    set row [usrail::spec::row $spec $cell $id]
    set mine [usrail::report::where [usrail::report::where [usrail::report::where $figs row $id] view $view] mc ""]
    if {![llength $mine]} {
        error "no sign-off figure of $id ($view) under [usrail::build_dir $cell]: run the sign-off first"
    }
    set here [usrail::report::where $mine corner $corner]
    if {[llength $here]} { return [lindex $here 0] }
    return [usrail::report::worst [usrail::report::direction [dict get $row limit]] $mine]
}

proc xt::signoff_figure {cell step id} {
    set path [usrail::build_dir $cell $step result.tcl]
    if {![file exists $path]} { error "no sign-off figure $id of $cell: $path missing (run the sign-off first)" }
    foreach f [usrail::read_figures $path] {
        if {[dict get $f row] eq $id} { return [dict get $f value] }
    }
    error "no figure $id in $path"
}

# The rows of a cell that have a twin, in run order.
proc xt::rows_of {spec cell} {
    variable sims
    variable steps
    set rows [usrail::spec::rows_of_cell $spec $cell]
    return [lmap id [concat [dict keys $sims] [dict keys $steps]] {
        expr {[dict exists $rows $id] ? $id : [continue]}
    }]
}

# The simulated twins of one cell: one run per bench, view, corner and conditions (the
# three detector rows share one); returns {jobs {..} plan {ID {..}}}.
proc xt::plan_sims {spec cell info figs} {
    variable sims
    variable defaults
    set jobs {}
    set plan {}
    set runs {}
    foreach id [rows_of $spec $cell] {
        if {![dict exists $sims $id]} { continue }
        set twin [dict get $sims $id]
        set row [usrail::spec::row $spec $cell $id]
        set view [dict get $twin view]
        set w [signoff_at $spec $figs $cell $id $view [dict get $twin corner]]
        set cname [dict get $w corner]
        set conditions [dict merge $defaults [usrail::spec::row_conditions $spec $row]]
        set key [list [dict get $twin bench] $view $cname $conditions]
        set dir [usrail::build_dir $cell twin sim $view $id $cname]
        if {[dict exists $runs $key]} {
            set job [dict get $runs $key]
            set dir [dict get $job dir]
        } else {
            set corner [usrail::spec::corner $spec $cname]
            set netlist [expr {$view eq "extracted" ? [usrail::cell::extracted_netlist $info $corner]
                : [usrail::build_dir $cell netlist $cell.spice]}]
            if {![file exists $netlist]} { error "no $view netlist $netlist: run the sign-off first" }
            set inst {}
            if {$id eq "leak_standby"} {
                set inst [ammeters [usrail::read_text $netlist] VDD]
                dict set conditions ammeters [dict get $inst ammeters]
            }
            set job [usrail::ngspice::prepare $dir $cell [dict get $twin bench] $conditions \
                $view $cname $corner $netlist {}]
            dict set job name "$cell/sim/$id/$cname"
            if {[llength $inst]} {
                # the run's own copy of the netlist (its corner's resistor length applied)
                set dut [file join $dir dut.spice]
                set again [ammeters [usrail::read_text $dut] VDD]
                if {[dict get $again ammeters] != [dict get $inst ammeters]} {
                    error "leakage twin: [dict get $again ammeters] ammeters in $dut, [dict get $inst ammeters] in $netlist"
                }
                usrail::write_text $dut [dict get $again text]
            }
            dict set runs $key $job
            lappend jobs [dict create name [dict get $job name] dir $dir cmd [dict get $job cmd] order $id]
        }
        set wanted [usrail::ngspice::measures [usrail::ngspice::bench_file $cell [dict get $twin bench]]]
        if {[string match *esd_pulse [dict get $twin bench]]} { lappend wanted iret_max }
        dict set plan $id [dict create kind sim job [dict get $job name] dir $dir wanted $wanted \
            measure [dict get $twin measure] tol [dict get $twin tol] \
            floor [expr {[dict exists $twin floor] ? [dict get $twin floor] : 0}] \
            signoff [dict get $w value] note [dict get $w note] where "$view $cname" \
            conditions $conditions]
    }
    return [dict create jobs $jobs plan $plan]
}

# The other twins of one cell: areas (KLayout), wiring, the MOM's AC and coefficient
# twins; returns {jobs {..} plan {ID {..}}}.
proc xt::plan_steps {spec cell info} {
    variable steps
    set jobs {}
    set plan {}
    set made {}
    set ids [lmap id [rows_of $spec $cell] {expr {[dict exists $steps $id] ? $id : [continue]}}]
    set p [dict get $info params]
    foreach id $ids {
        set s [dict get $steps $id]
        set x [dict create kind [dict get $s kind] tol [tol_for [dict get $s tol] $cell] floor 0 \
            signoff [signoff_figure $cell [dict get $s step] $id]]
        switch [dict get $s kind] {
            area {
                set dir [usrail::build_dir $cell twin area]
                set gds [usrail::build_dir $cell layout $cell.gds]
                if {![dict exists $made $dir]} {
                    dict set made $dir 1
                    usrail::fresh_dir $dir
                    set cmd [list [usrail::guardring::python] [file join $::repo lib usrail ktwin.py] area $gds $cell]
                    if {[dict exists $p detector]} {
                        lappend cmd --detector [dict get $p detector]
                        foreach {opt name} {--mim-w mim_w --mos-l mos_l --mos-wf mos_wf} {
                            if {[dict exists $p $name]} { lappend cmd $opt [dict get $p $name] }
                        }
                    }
                    lappend jobs [dict create name $cell/area dir $dir cmd $cmd order area_total]
                }
                dict set x job $cell/area
                dict set x where "GDS $gds"
            }
            wire {
                set pex [usrail::cell::pex_netlist $cell nom]
                if {![file exists $pex]} { error "no nominal extraction $pex: run the sign-off first" }
                set port [dict get $info wires $id port]
                set dir [usrail::fresh_dir [usrail::build_dir $cell twin wire $id]]
                set deck [wiring [usrail::read_text $pex] $port [dict get $info ports]]
                usrail::write_text [file join $dir wiring.spice] [dict get $deck text]
                usrail::write_text [file join $dir bench.spice] \
                    [usrail::ngspice::render $cell twin/wire_r [dict create port $port]]
                lappend jobs [dict create name $cell/wire/$id dir $dir cmd [list ngspice -b bench.spice] order $id]
                dict set x job $cell/wire/$id
                dict set x where "nominal extraction, $port"
                dict set x ties [dict get $deck ties]
                dict set x resistors [dict get $deck resistors]
            }
            momac {
                set netlist [expr {[dict get $s netlist] eq "pex" ? [usrail::cell::pex_netlist $cell nom]
                    : [usrail::build_dir $cell momcap ${cell}_mom.spice]}]
                if {![file exists $netlist]} { error "no extraction $netlist: run the sign-off first" }
                set dir [usrail::fresh_dir [usrail::build_dir $cell twin momac $id]]
                set deck [ac_deck [usrail::read_text $netlist] [dict get $s drive] [dict get $s sense]]
                usrail::write_text [file join $dir acnets.spice] [dict get $deck text]
                set spec_c [dict get $spec conditions]
                usrail::write_text [file join $dir bench.spice] [usrail::ngspice::render $cell twin/cap_ac \
                    [dict create cv_f [dict get $spec_c cv_f]]]
                lappend jobs [dict create name $cell/momac/$id dir $dir cmd [list ngspice -b bench.spice] order $id]
                dict set x job $cell/momac/$id
                dict set x where "ngspice AC on [file tail $netlist], [dict get $deck caps] C, [dict get $deck resistors] R, [dict get $deck nets] nets held, [join [dict get $deck sensed] +] sensed"
                dict set x sensed [dict get $deck sensed]
            }
            coef {
                set dir [usrail::build_dir $cell twin momcoef]
                if {![dict exists $made $dir]} {
                    dict set made $dir 1
                    usrail::fresh_dir $dir
                    set j [usrail::magic::job $cell/momcoef $dir [coef_script [usrail::momcap::geometry $info]]]
                    lappend jobs [dict merge $j [dict create order mom_c_eq1]]
                }
                dict set x job $cell/momcoef
                dict set x where "Magic, lines and plates drawn at the MOM's width and spacing"
                dict set x geometry [usrail::momcap::geometry $info]
            }
        }
        dict set x dir $dir
        dict set plan $id $x
    }
    return [dict create jobs $jobs plan $plan]
}

# Every twin of every cell: {jobs {..} plan {CELL {ID {..}}}}, the jobs longest first.
proc xt::plan {} {
    variable cells
    variable run_order
    set spec [usrail::spec::load]
    set jobs {}
    set plan {}
    foreach cell $cells {
        set info [usrail::cell::load $cell]
        foreach d {sim area wire momac momcoef} { file delete -force [usrail::build_dir $cell twin $d] }
        set a [plan_sims $spec $cell $info [usrail::report::collect $cell]]
        set b [plan_steps $spec $cell $info]
        lappend jobs {*}[dict get $a jobs] {*}[dict get $b jobs]
        dict set plan $cell [dict merge [dict get $a plan] [dict get $b plan]]
    }
    set ordered [lmap j $jobs {list [lsearch $run_order [dict get $j order]] $j}]
    return [dict create jobs [lmap o [lsort -integer -index 0 $ordered] {lindex $o 1}] plan $plan]
}

# Runs every twin once (xt::jobs at a time, the longest first) and reads its figures;
# returns {CELL {ROW {signoff V twin V2 tol T problems {..} line TEXT ...}}}. A missing
# or failed figure is a problem, never a pass: ngspice exits 0 when a .meas fails. A
# first attempt that failed is not repeated by each test.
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

# The twin's figure of one plan entry from its run's output: {twin V problems {..} ..}.
proc xt::read_twin {id x out} {
    set problems {}
    set twin ""
    switch [dict get $x kind] {
        sim {
            set r [usrail::ngspice::parse $out [dict get $x wanted]]
            lappend problems {*}[dict get $r problems]
            if {[dict exists $r figures [dict get $x measure]]} { set twin [dict get $r figures [dict get $x measure]] }
            if {[dict exists $r figures iret_max]} { dict set x iret_max [dict get $r figures iret_max] }
            if {[dict get $r note] ne ""} { dict set x twin_note [dict get $r note] }
        }
        area {
            set key [expr {$id eq "area_total" ? {^KTWIN_AREA_MM2 (\S+)$} : {^KTWIN_DETECTOR \S+ .*mm2=(\S+)$}}]
            if {![regexp -line $key $out -> twin]} {
                lappend problems "no $id from KLayout: [string trim [string range $out 0 300]]"
            }
            if {$id eq "detector_area" && [regexp -line {^KTWIN_DETECTOR (\S+) parts=(\d+) box=(\S+)} $out -> - n box]} {
                dict set x twin_note "$n parts, box $box um"
            }
        }
        wire {
            set r [usrail::ngspice::parse $out {wire_r_twin i_port}]
            lappend problems {*}[dict get $r problems]
            if {[dict exists $r figures wire_r_twin]} { set twin [dict get $r figures wire_r_twin] }
            if {[dict exists $r figures i_port]} { dict set x i_port [dict get $r figures i_port] }
        }
        momac {
            set r [usrail::ngspice::parse $out {c_ac_twin c_drive}]
            lappend problems {*}[dict get $r problems]
            if {[dict exists $r figures c_ac_twin]} { set twin [dict get $r figures c_ac_twin] }
            if {[dict exists $r figures c_drive]} { dict set x c_drive [dict get $r figures c_drive] }
        }
        coef {
            if {[regexp -line {^USRAIL_ERROR (.*)$} $out -> err]} { lappend problems "Magic: $err" }
            if {[catch {coef_twin [dict get $x geometry] [dict get $x dir]} c]} {
                lappend problems $c
            } else {
                set twin [dict get $c [string range $id end-2 end]]
                dict set x coef $c
            }
        }
    }
    return [dict merge $x [dict create twin $twin problems $problems]]
}

proc xt::run {} {
    variable results
    variable jobs
    set t0 [clock milliseconds]
    set cpu0 [usrail::profile::child_cpu]
    set p [plan]
    set codes [usrail::jobs::run_all [dict get $p jobs] $jobs]
    set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    set cpu [expr {[usrail::profile::child_cpu] - $cpu0}]
    set all [list [format "twin runs of the sign-off figures: %d, %.1f s wall, %.1f s CPU, %d at a time" \
        [llength [dict get $p jobs]] $seconds $cpu $jobs]]
    dict for {cell plan} [dict get $p plan] {
        set lines [list "$cell:"]
        dict for {id x} $plan {
            set x [read_twin $id $x [usrail::read_text [file join [dict get $x dir] run.out]]]
            set code [dict get $codes [dict get $x job]]
            if {$code != 0} { dict set x problems [linsert [dict get $x problems] 0 "exit code $code"] }
            set where [dict get $x where]
            foreach {key who} {note sign-off twin_note twin} {
                if {[dict exists $x $key] && [dict get $x $key] ne ""} { append where "; $who [dict get $x $key]" }
            }
            dict set x line [compare "$cell $id ($where)" [dict get $x signoff] [dict get $x twin] \
                [dict get $x tol] [dict get $x floor]]
            dict set results $cell $id $x
            lappend lines "  [dict get $x line][expr {[llength [dict get $x problems]] ? " -- [join [dict get $x problems] {; }]" : ""}]"
        }
        usrail::write_text [usrail::build_dir $cell twin sim_figures.txt] [join [concat [lrange $all 0 0] $lines] \n]\n
        lappend all {*}$lines
    }
    variable seconds_run $seconds
    variable cpu_run $cpu
    puts [join $all \n]
}

# What a test of one figure returns: the comparison line (both figures in it), with the
# run's problems when it had any.
proc xt::verdict {cell id} {
    if {[catch {xt::results} r]} { return "differ: $cell $id: the twins did not run: $r" }
    if {![dict exists $r $cell $id]} { return "differ: $cell $id: no twin planned" }
    set x [dict get $r $cell $id]
    if {[llength [dict get $x problems]]} {
        return "differ: $cell $id: twin run failed ([join [dict get $x problems] {; }]); [dict get $x line]"
    }
    return [dict get $x line]
}

# The sign-off figure of a twin made wrong in the ways the twins exist to catch: twice,
# half, the other sign; a figure the models make 0 moved by a hundred floors either way;
# the least of the C-V replaced by its value at 1.2 V (max for min, where they differ).
proc xt::corruptions {cell id x} {
    set v [dict get $x signoff]
    set out {}
    if {[dict get $x floor] > 0} {
        set f [expr {100 * [dict get $x floor]}]
        lappend out "+100 floors" [expr {$v + $f}] "-100 floors" [expr {$v - $f}]
    } else {
        lappend out "x2" [expr {2 * $v}] "/2" [expr {$v / 2.0}] "negated" [expr {-$v}]
    }
    if {$id eq "detector_c_low"} {
        set top [dict get [xt::results] $cell detector_c signoff]
        if {[xt::reldiff $top $v] > [dict get $x tol]} { lappend out "c_det for its least" $top }
    }
    return $out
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

test xcheck-compare-floor {near 0 the floor decides: zeros and sub-floor noise agree, a leak 100 floors off does not} -body {
    set f 1e-15
    lmap {a b} [list 0 0  -0.0 -4.45e-34  0 [expr {0.5 * $f}]  0 [expr {100 * $f}]  [expr {-100 * $f}] 0 \
        2e-12 [expr {2 * 2e-12}]] {
        lindex [split [xt::compare leak $a $b 0.02 $f] :] 0
    }
} -result {agree agree agree differ differ differ}

test xcheck-values {the twins' own reading of SPICE values} -body {
    lmap v {1.95186p 48.5633f 0.21418p 697.284 1e-15 2.5MEG 3k} { format %.6g [xt::value $v] }
} -result {1.95186e-12 4.85633e-14 2.1418e-13 697.284 1e-15 2.5e+06 3000}

test xcheck-templates {every twin template is a bench of its own: header, setup, and measures none of the sign-off bench's names} -body {
    set bad {}
    dict for {id twin} $xt::sims {
        set f [usrail::ngspice::bench_file rclamp_mim [dict get $twin bench]]
        set text [usrail::read_text $f]
        set mine [usrail::ngspice::measures $f]
        set theirs [usrail::ngspice::measures [usrail::ngspice::bench_file rclamp_mim [file tail [dict get $twin bench]]]]
        if {[dict get $twin measure] ni $mine || [llength [lmap m $mine {expr {$m in $theirs ? $m : [continue]}}]]
            || ![regexp -line {^\.include setup\.spice$} $text]} { lappend bad $id }
    }
    set bad
} -result {}

# The AC deck on a three-capacitor MOM netlist as Magic writes it (and a resistor): VX
# driven, VSS sensed, the substrate held apart, nothing else.
test xcheck-ac-deck {the AC twin's deck holds each net by one source, drives VX, senses the named nets} -body {
    set d [xt::ac_deck "* x\nC0 VSS VX 1.95186p\nC1 VSS.n1 VSUBS 48.5633f\nR1 VSS VSS.n1 2.5\nX1 VX VSS VSS VSS nfet\n+ w=1\nC2 VX VSUBS 48.5633f" VX {VSS}]
    list [dict get $d caps] [dict get $d resistors] [dict get $d nets] [dict get $d sensed] \
        [regexp -all -line {^V} [dict get $d text]] [regexp -line {^Vdrive VX 0 dc 0 ac 1$} [dict get $d text]] \
        [regexp -line {^Vsense_\d+ VSS usrail_sense dc 0$} [dict get $d text]] [regexp -line {^X} [dict get $d text]]
} -result {3 1 3 VSS 4 1 1 0}

# One test per cell and figure: the sign-off's figure and the twin's, and how far apart,
# are in the result either way.
foreach cell $xt::cells {
    foreach id [xt::rows_of [usrail::spec::load] $cell] {
        test xcheck-$cell-$id "the twin of $cell's $id agrees with the sign-off's figure" -body {
            xt::verdict $cell $id
        } -match glob -result "agree: *"
    }
}

# A corrupted sign-off figure fails its twin: the comparison the figure tests make, with
# the twin's own measured figure and the sign-off's made wrong (xt::corruptions). The
# twin must have run and agree with the true figure, or the check proves nothing.
foreach cell $xt::cells {
    foreach id [xt::rows_of [usrail::spec::load] $cell] {
        test xcheck-corrupt-$cell-$id "$cell's $id: the twin fails a corrupted sign-off figure" -body {
            set x [dict get [xt::results] $cell $id]
            if {[llength [dict get $x problems]] || ![string match agree:* [dict get $x line]]} {
                error "the twin does not agree with the true figure: [xt::verdict $cell $id]"
            }
            set passed {}
            foreach {how bad} [xt::corruptions $cell $id $x] {
                set line [xt::compare "$cell $id" $bad [dict get $x twin] [dict get $x tol] [dict get $x floor]]
                if {![string match differ:* $line]} { lappend passed "$how: $line" }
            }
            set passed
        } -result {}
    }
}

# The twins' own stimulus, checked where a twin can see it: the ESD pulse arrives in full
# and in the right sense (the VSS return current peaks at the spec's 1 A); the wiring
# twin ties every discharge finger and carries its 1 A through the port; the MOM's AC
# twins sense the nets named, and VX's whole drive holds what they sense.
foreach cell $xt::cells {
    test xcheck-stimulus-$cell "$cell: the ESD twins' return current peaks at esd_peak; the wire twins tie every finger and carry 1 A; the AC twins sense their nets" -body {
        set r [dict get [xt::results] $cell]
        set nf [dict get [usrail::cell::load $cell] params discharge_nf]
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
        foreach id {mom_c_term mom_c_vx} {
            if {![dict exists $r $id]} { continue }
            set x [dict get $r $id]
            set d [expr {[dict exists $x c_drive] ? [dict get $x c_drive] : "none"}]
            lappend out [expr {[dict get $x sensed] eq "VSS" ? "agree" : "$id sensed [dict get $x sensed]"}] \
                [expr {[string is double -strict $d] && $d >= [dict get $x twin] ? "agree" : "$id: VX's drive $d under the sensed [dict get $x twin]"}]
        }
        # "ok" where they agree, the whole line (both figures) where they do not
        lsort -unique [lmap line $out {expr {[string match agree* $line] ? "ok" : $line}}]
    } -result ok
}

# The coefficients lib/usrail/momcap.tcl reads from the tech file, against what Magic
# extracts from the drawn lines and plates: lateral (per um of facing edge, at the finger
# spacing and at the end gap) and vertical (per um2, the plates' slope); the plates'
# fringe is reported, not compared.
foreach cell $xt::cells {
    if {![dict exists [usrail::spec::rows_of_cell [usrail::spec::load] $cell] mom_c_eq1]} { continue }
    test xcheck-coefficients-$cell "$cell: the MOM's coupling coefficients equal Magic's own extraction" -body {
        set x [dict get [xt::results] $cell mom_c_eq1]
        if {![dict exists $x coef]} { error "no coefficients: [dict get $x problems]" }
        set coef [usrail::momcap::coefficients [usrail::kit::get magic_tech]]
        set g [dict get $x geometry]
        set out {}
        dict for {n c} [dict get $x coef lateral] {
            foreach which {s gap} {
                lappend out [xt::compare "metal$n lateral at $which (aF/um)" \
                    [usrail::momcap::lateral $coef $n [dict get $g $which]] [expr {[dict get $c $which] * 1e18}] 0.005]
            }
        }
        dict for {n a} [dict get $x coef area] {
            lappend out [xt::compare "metal[expr {$n + 1}] over metal$n (aF/um2)" [usrail::momcap::vertical $coef $n] \
                [expr {$a * 1e18}] 0.005]
        }
        dict for {n f} [dict get $x coef fringe] {
            lappend out [format "(not compared) metal[expr {$n + 1}] over metal$n, the plates' fringe: %.4g aF per um of edge" [expr {$f * 1e18}]]
        }
        puts "  [join $out "\n  "]"
        lsort -unique [lmap line $out {expr {[string match agree:* $line] || [string match (not* $line] ? "ok" : $line}}]
    } -result ok
}

test xcheck-runtime {the twins of all three cells take under 90 s wall at 8 at a time (scaled when fewer cores run them)} -body {
    xt::results
    set bound [expr {90.0 * 8 / $xt::jobs}]
    if {$xt::seconds_run >= $bound} { error [format "%.1f s wall, over %.0f s at %d at a time" $xt::seconds_run $bound $xt::jobs] }
    return ok
} -result ok
