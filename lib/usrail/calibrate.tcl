# `usrail calibrate FOLDER|CELL`: the behavioural view's parameters, per cell and corner,
# fitted from transistor sweeps of the extracted netlist (cells/FOLDER/bench/calibrate/):
#   cal_leak   DC standby current, 0 to 1.1 x VDD        -> ileak, vdibl (tcleak: across
#                                                           the corners of one FET section)
#   cal_iv     DC discharge I-V, gate forced               -> kd, vtd, alpha, vdsat*, lambda,
#                                                            dibl (rwire: the cell's wiring
#                                                            figures on this corner's RC
#                                                            extraction)
#   cal_drive  DC drivers of the gate and of B, inner nodes forced; inv1's transfer
#                                                         -> k/vt/a/vs of XPF, XP3, XN3, XNB,
#                                                            XN2, XP2; vtrip, vtrip0, vsw
#   cal_sub    DC pull-ups near threshold (VX, B lagging)  -> the subthreshold ends of XPF,
#                                                            XP3, XP2 (fitted with cal_drive)
#   cal_cap    AC capacitance of VG, B, VX; the detector's R -> cg C-V, cgd, cbd, cbs, the
#                                                            detector's C-V, rdet
#   cal_ramp   slow ramps 0 -> 3 V at two rates           -> the rail's C-V (crail0, crailj,
#                                                            pj, mj): what the model without
#                                                            it draws less than the transistors
#   cal_step   the 10 ns step: when inv1 lets go, when B rises -> inv1's ground rise with the
#                                                            discharge current (rtrip), XP2's
#                                                            drive under load (kp2)
#   cal_rail   the rail stepped by a stiff source         -> rg, the gate's distribution: the
#                                                            model itself, run on the same
#                                                            steps, against their current
# The ESD pulse and the 1 us power-up benches are not among them: they are the check
# (rows rail_peak_v, powerup_peak_i on the behavioural view; beh_match_*).
# Each fit is closed form (linear least squares, integration of one node's equation) or
# tcllib's Nelder-Mead on a relative error with a floor; every Nelder-Mead fit runs to
# its tolerance within a bounded number of restarts, or the calibration fails.
# Writes cells/FOLDER/veriloga/params/CELL/CORNER.spice: the .model card and the drop-in
# subcircuit, with the fingerprint of the transistor view it was fitted on
# (usrail::inputs::transistor_print) and of the model source.

package require math::optimize

namespace eval usrail::calibrate {
    variable decks {cal_leak cal_iv cal_drive cal_sub cal_cap cal_ramp cal_step cal_rail}
    # the softness of every threshold in the model (its parameter von), V
    variable von 0.03
    # Nelder-Mead: iterations per start, starts at the most
    variable nm_iter 3000
    variable nm_starts 8
    # leakage is fitted where the chain holds its standby state: at a few hundred mV
    # its inverters have no gain and the cell draws a transient-free bump of current
    variable leak_vmin 0.5
    # inv1's switching point is fitted over supplies up to this (V)
    variable trip_vmax 1.5
}

proc usrail::calibrate::command {spec argv} {
    if {![llength $argv] || [string match --* [lindex $argv 0]]} {
        usrail::fail "calibrate needs a cell folder or a cell (known: [join [usrail::cell::known] {, }])"
    }
    set argv [lassign $argv what]
    set cells [usrail::cell::of_folder $what]
    if {![llength $cells]} { set cells [list [dict get [usrail::cell::load $what] name]] }
    set opts [usrail::parse_options $argv [dict create corners "" jobs [usrail::core_count]]]
    set njobs [dict get $opts jobs]
    if {![string is integer -strict $njobs] || $njobs < 1} { usrail::fail "--jobs must be an integer >= 1" }
    set corners [usrail::spec::select_corners $spec [dict get $opts corners]]
    if {![llength $corners]} { set corners [dict keys [dict get $spec corners]] }
    set corners [usrail::spec::in_spec_order $spec $corners]
    usrail::kit::paths
    set plan {}
    set jobs {}
    foreach cell $cells {
        set info [usrail::cell::load $cell]
        foreach c $corners {
            set corner [usrail::spec::corner $spec $c]
            set netlist [usrail::cell::extracted_netlist $info $corner]
            set runs {}
            foreach deck [decks] {
                set dir [usrail::build_dir $cell calibrate $c $deck]
                set job [usrail::ngspice::prepare $dir $cell calibrate/$deck \
                    [dict get $spec conditions] extracted $c $corner $netlist {}]
                dict set job name "$cell/$c/$deck"
                lappend jobs $job
                dict set runs $deck $dir
            }
            lappend plan [dict create cell $cell info $info corner $c def $corner runs $runs]
        }
    }
    usrail::say "calibrate [join $cells {, }]: [llength $plan] corner fits, [llength $jobs] transistor sweeps of the extracted netlist, $njobs at a time"
    set codes [usrail::jobs::run_all $jobs $njobs]
    set failures {}
    foreach job $jobs {
        set why [run_problem [dict get $job dir] [file tail [dict get $job dir]] [dict get $codes [dict get $job name]]]
        if {$why ne ""} { lappend failures "[dict get $job name]: $why" }
    }
    if {[llength $failures]} {
        usrail::fail "calibrate: [llength $failures] sweep(s) failed: [join [lrange $failures 0 4] { | }]"
    }
    fit_all $spec $plan
    return 0
}

# The fits of every planned corner (their sweeps done), the temperature pass, the files.
# A corner whose fit fails writes no file and is named; the others are written, and the
# command then fails listing every corner it could not fit.
proc usrail::calibrate::fit_all {spec plan} {
    set fits {}
    set failed {}
    foreach p $plan {
        set cell [dict get $p cell]
        set c [dict get $p corner]
        if {[catch {fit_corner [dict get $p info] [dict get $p def] [dict get $p runs] [dict get $spec conditions]} f opts]} {
            if {[lindex [dict get $opts -errorcode] 0] ne "USRAIL"} { return -options $opts $f }
            lappend failed "$cell $c: [usrail::beh::plain $f]"
            continue
        }
        dict set fits $cell $c $f
    }
    set fits [temperature_pass $spec $fits]
    foreach p $plan {
        set cell [dict get $p cell]
        set c [dict get $p corner]
        if {![dict exists $fits $cell $c]} { continue }
        set path [write_params $spec [dict get $p info] $c [dict get $fits $cell $c]]
        usrail::say "  $cell $c: [summary [dict get $fits $cell $c]] -> [relative $path]"
    }
    if {[llength $failed]} {
        usrail::fail "calibrate: [llength $failed] corner(s) not fitted, no file written for them: [join $failed { | }]"
    }
    return $fits
}

proc usrail::calibrate::decks {} {
    variable decks
    return $decks
}

proc usrail::calibrate::relative {path} {
    set root [file normalize $usrail::root]
    set p [file normalize $path]
    if {[string first $root/ $p] == 0} { return [string range $p [string length $root/] end] }
    return $path
}

# "" when a sweep ran to its end and wrote what it should; else the reason, one line.
proc usrail::calibrate::run_problem {dir deck code} {
    set out [usrail::read_text [file join $dir run.out]]
    set problems {}
    foreach line [split $out \n] {
        if {[usrail::ngspice::is_problem $line]} { lappend problems [string trim $line] }
    }
    if {[regexp {condition met:\s*stop\s+after\s+(\d+)} $out -> n]} {
        lappend problems "stopped at its step bound of $n timepoints"
    }
    if {![regexp -line "^usrail calibration done: $deck\\s*$" $out]} { lappend problems "it did not reach its end" }
    if {$code != 0} { lappend problems "ngspice exit code $code" }
    # the tables a sweep writes: its own name's, cal_iv two, cal_cap none (printed lines)
    set tables [dict create cal_cap {} cal_iv {cal_iv cal_iv_sub}]
    foreach table [expr {[dict exists $tables $deck] ? [dict get $tables $deck] : $deck}] {
        if {![file exists [file join $dir $table.txt]]} { lappend problems "no table $table.txt" }
    }
    return [join [lrange $problems 0 2] {; }]
}

# ---- tables ----------------------------------------------------------------------------

# A wrdata table (wr_singlescale, wr_vecnames): {names {..} rows {{..} ..}}. A line that is
# not all numbers, or of another width, is an error: nothing is guessed.
proc usrail::calibrate::read_table {path} {
    if {![file readable $path]} { usrail::fail "calibrate: no table $path" }
    set lines [split [string trim [usrail::read_text $path]] \n]
    set names [lindex $lines 0]
    set rows {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        if {[catch {llength $line} width]} { usrail::fail "calibrate: $path line $n is not a row of numbers" }
        if {$width != [llength $names]} {
            usrail::fail "calibrate: $path line $n has [llength $line] columns, not [llength $names]"
        }
        foreach x $line {
            # ngspice writes nan and inf for a vector that went wrong: not a number either
            if {![string is double -strict $x] || [string match -nocase *nan* $x] || [string match -nocase *inf* $x]} {
                usrail::fail "calibrate: $path line $n: '$x' is not a number"
            }
        }
        lappend rows $line
    }
    if {![llength $rows]} { usrail::fail "calibrate: $path has no rows" }
    return [dict create names $names rows $rows]
}

proc usrail::calibrate::column {table name} {
    set i [lsearch -exact [dict get $table names] $name]
    if {$i < 0} { usrail::fail "calibrate: no column '$name' (have: [dict get $table names])" }
    return [lmap r [dict get $table rows] {lindex $r $i}]
}

# cal_cap's printed lines: {i_r VALUE caps {{v V c_g C ...} ...}}
proc usrail::calibrate::read_caps {dir} {
    set out [usrail::read_text [file join $dir run.out]]
    if {![regexp -line {^usrail figure i_r = (\S+)\s*$} $out -> ir] || ![string is double -strict $ir]} {
        usrail::fail "calibrate: $dir: no figure i_r"
    }
    set caps {}
    foreach {- body} [regexp -all -inline -line {^usrail cap (v = .*)$} $out] {
        set d {}
        foreach {name eq value} $body {
            if {$eq ne "=" || ![string is double -strict $value]} { usrail::fail "calibrate: $dir: bad line 'usrail cap $body'" }
            dict set d $name $value
        }
        lappend caps $d
    }
    if {![llength $caps]} { usrail::fail "calibrate: $dir: no capacitance lines" }
    return [dict create i_r $ir caps $caps]
}

# ---- the model's functions, as the Verilog-A writes them --------------------------------

proc usrail::calibrate::sp {x w} {
    set r [expr {$x / $w}]
    if {$r > 40} { return $x }
    if {$r < -40} { return [expr {$w * exp($r)}] }
    return [expr {$w * log(1.0 + exp($r))}]
}

# A driver's channel current; 0 at Vgs = 0, where the off current is the leakage term's.
proc usrail::calibrate::drv {k vt a vs vs1 vgs vds {w ""}} {
    variable von
    if {$w eq ""} { set w $von }
    set ov [sp [expr {$vgs - $vt}] $w]
    set ov0 [sp [expr {-$vt}] $w]
    return [expr {$k * (pow($ov, $a) - pow($ov0, $a)) * tanh($vds / ($vs + $vs1 * $ov))}]
}

proc usrail::calibrate::sigmoid_c {cl ch vc w v} {
    return [expr {$cl + ($ch - $cl) / (1.0 + exp(-($v - $vc) / $w))}]
}

# ---- fitting tools ---------------------------------------------------------------------

# Nelder-Mead from start (with scale), restarted from its best point until a run ends at
# its tolerance; a fit that never does is a failure, not a result.
proc usrail::calibrate::minimise {what cost start scale} {
    variable nm_iter
    variable nm_starts
    set x $start
    for {set i 0} {$i < $nm_starts} {incr i} {
        if {[catch {math::optimize::nelderMead $cost $x -scale $scale -maxiter $nm_iter -ftol 1e-10} r]} {
            usrail::fail "calibrate: the fit of $what failed: $r"
        }
        set x [dict get $r x]
        # every parameter is a voltage, an exponent or a logarithm (of an A/V^a coefficient
        # down to 1e-13: -30): one past +100 ran away (tcllib's tolerance is absolute: a
        # cost sliding towards 0 reads as converged). Far below 0 is no runaway: a
        # logarithm there is a term the data do not need (a saturation voltage at its
        # 10 mV floor, no output conductance), a flat direction of the cost
        foreach v $x {
            if {$v > 100} { usrail::fail "calibrate: the fit of $what ran away (a parameter at $v)" }
        }
        if {[dict get $r status] eq "ok"} { return [dict create x $x y [dict get $r y] starts [expr {$i + 1}]] }
    }
    usrail::fail "calibrate: the fit of $what did not converge in $nm_starts starts of $nm_iter iterations"
}

# rms relative error of a fit (floor: a fraction of the largest value)
proc usrail::calibrate::rms {pairs floor} {
    set s 0.0
    foreach {m y} $pairs { set s [expr {$s + (($m - $y) / (abs($y) + $floor)) ** 2}] }
    return [expr {sqrt($s / max(1, [llength $pairs] / 2))}]
}

proc usrail::calibrate::maxabs {values} {
    set m 0.0
    foreach v $values { set m [expr {max($m, abs($v))}] }
    return $m
}

# ---- the fits --------------------------------------------------------------------------

proc usrail::calibrate::fit_corner {info corner runs conditions} {
    set vdd [dict get $conditions vdd]
    set p [dict create]
    set q [dict create]
    set leak [fit_leak [read_table [file join [dict get $runs cal_leak] cal_leak.txt]] $vdd [dict get $corner temp]]
    set p [dict merge $p [dict get $leak params]]
    dict set q leak [dict get $leak err]
    set rwire [wiring $info $corner [file join [dict get $runs cal_iv] wire]]
    dict set p rwire $rwire
    set iv [fit_iv [read_table [file join [dict get $runs cal_iv] cal_iv.txt]] [dict get $conditions cal_iv_vg] $rwire \
        [read_table [file join [dict get $runs cal_iv] cal_iv_sub.txt]] [dict get $conditions cal_ivs_vg]]
    set p [dict merge $p [dict get $iv params]]
    dict set q iv [dict get $iv err]
    set dr [fit_drive [read_table [file join [dict get $runs cal_drive] cal_drive.txt]] [dict get $conditions cal_drive_vdd] \
        [read_table [file join [dict get $runs cal_sub] cal_sub.txt]] [dict get $conditions cal_sub_vdd]]
    set p [dict merge $p [dict get $dr params]]
    dict set q drive [dict get $dr err]
    set caps [fit_caps [read_caps [dict get $runs cal_cap]] $vdd]
    set p [dict merge $p [dict get $caps params]]
    dict set q caps [dict get $caps err]
    set st [fit_step [read_table [file join [dict get $runs cal_step] cal_step.txt]] $p $conditions]
    set p [dict merge $p [dict get $st params]]
    dict set q step [dict get $st err]
    set rail [fit_rail $info [read_table [file join [dict get $runs cal_ramp] cal_ramp.txt]] $p $conditions \
        [file join [dict get $runs cal_ramp] model]]
    set p [dict merge $p [dict get $rail params]]
    dict set q rail [dict get $rail err]
    set rail_table [read_table [file join [dict get $runs cal_rail] cal_rail.txt]]
    set g [fit_rg $info $p $rail_table $conditions [file join [dict get $runs cal_rail] model]]
    set p [dict merge $p [dict get $g params]]
    dict set q rg [dict get $g err]
    dict set q rail_step [gate_rise $rail_table $conditions]
    return [dict create params $p quality $q temp [dict get $corner temp]]
}

# Leakage: ln I - ln((1 - e^-V/vt) / (1 - e^-vref/vt)) is linear in V (slope 1/vdibl);
# ileak is the measured current at vref itself (interpolated), so the figure at VDD is
# the transistor's.
proc usrail::calibrate::fit_leak {table vdd temp} {
    variable leak_vmin
    set vt [expr {8.617333262e-5 * ($temp + 273.15)}]
    set vs [column $table v-sweep]
    set is [column $table i_supply]
    set xs {}; set ys {}
    foreach v $vs i $is {
        if {$v < $leak_vmin - 1e-9 || $i <= 0} { continue }
        lappend xs $v
        lappend ys [expr {log($i) - log((1.0 - exp(-$v / $vt)) / (1.0 - exp(-$vdd / $vt)))}]
    }
    if {[llength $xs] < 3} { usrail::fail "calibrate: leakage sweep has under 3 positive points above $leak_vmin V" }
    lassign [linear_fit $xs $ys] a b
    set vdibl [expr {$b > 1e-3 ? 1.0 / $b : 1000.0}]
    set i0 [interp_at $vs $is $vdd]
    if {$i0 <= 0} { usrail::fail "calibrate: standby current at $vdd V is not positive ($i0 A)" }
    set pairs {}
    foreach v $vs i $is {
        if {$v < $leak_vmin - 1e-9 || $i <= 0} { continue }
        lappend pairs [expr {$i0 * exp(($v - $vdd) / $vdibl) * (1.0 - exp(-$v / $vt)) / (1.0 - exp(-$vdd / $vt))}] $i
    }
    return [dict create params [dict create ileak $i0 vref $vdd vdibl $vdibl tref $temp] \
        err [rms $pairs 0.0]]
}

proc usrail::calibrate::linear_fit {xs ys} {
    set n [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set d [expr {$n * $sxx - $sx * $sx}]
    if {$n < 2 || $d <= 1e-12 * $n * $sxx} { usrail::fail "calibrate: a linear fit over one x value" }
    set b [expr {($n * $sxy - $sx * $sy) / $d}]
    return [list [expr {($sy - $b * $sx) / $n}] $b]
}

proc usrail::calibrate::interp_at {xs ys at} {
    set x [expr {double($at)}]
    set px ""; set py ""
    foreach xi $xs yi $ys {
        set xi [expr {double($xi)}]
        set yi [expr {double($yi)}]
        if {$xi == $x} { return $yi }
        if {$px ne "" && (($px < $x && $xi > $x) || ($px > $x && $xi < $x))} {
            return [expr {$py + ($yi - $py) * ($x - $px) / ($xi - $px)}]
        }
        set px $xi; set py $yi
    }
    usrail::fail "calibrate: $at is outside the sweep"
}

# The wiring in series with the discharge device: the cell's declared wiring figures
# (`wire` in cell.tcl: VDD and VSS to the devices gated by VG), each computed on this
# corner's own RC extraction (lib/usrail/wire.tcl), summed.
proc usrail::calibrate::wiring {info corner dir} {
    set pex [usrail::cell::extracted_netlist $info $corner]
    set wires [dict get $info wires]
    if {![dict size $wires]} { usrail::fail "calibrate: cell [dict get $info name] declares no wiring figure (cell.tcl `wire`)" }
    set total 0.0
    dict for {row w} $wires {
        set r [usrail::wire::resistance $pex [dict get $w port] [dict get $w gate] [file join $dir $row]]
        set total [expr {$total + [dict get $r ohms]}]
    }
    return $total
}

# The discharge device: rows of cal_iv are the drain sweep (inner) at each forced gate
# voltage of vg_sweep (outer). The model's drain sits behind rwire (from the extraction):
# the data's own current gives the inner drain voltage, so no implicit equation is solved.
proc usrail::calibrate::fit_iv {table vg_sweep rwire {sub {}} {sub_vg {}}} {
    lassign $vg_sweep g0 g1 gs
    set vds [column $table v-sweep]
    set is [column $table i_port]
    set n [expr {int(round(($g1 - $g0) / $gs)) + 1}]
    set per [expr {[llength $vds] / $n}]
    if {$per * $n != [llength $vds]} { usrail::fail "calibrate: cal_iv has [llength $vds] rows, not $n gate steps" }
    set pts {}
    for {set k 0} {$k < $n} {incr k} {
        set vg [expr {$g0 + $k * $gs}]
        for {set j 0} {$j < $per} {incr j} {
            set i [expr {$k * $per + $j}]
            # a gate above the drain runs the chain's pfets backwards (VG is their drain):
            # in an event the gate is charged from the rail and stays below it
            if {$vg > [lindex $vds $i] + 1e-9} { continue }
            lappend pts [list $vg [lindex $vds $i] [lindex $is $i]]
        }
    }
    # near threshold (sub: the drain the inner sweep, the gate the outer one, from 0): the
    # channel's current above what the cell draws at VG = 0 (the leakage term's), judged
    # in its logarithm from a floor of 1 pA
    set near {}
    if {[llength $sub]} {
        set i0 {}
        set rows [blocks $sub $sub_vg cal_iv_sub]
        foreach b $rows {
            lassign $b vg vd r
            if {$vg == 0} { dict set i0 [format %.6g $vd] [lindex $r 1] }
        }
        foreach b $rows {
            lassign $b vg vd r
            set key [format %.6g $vd]
            if {$vg == 0 || ![dict exists $i0 $key] || $vg > $vd + 1e-9} { continue }
            set di [expr {[lindex $r 1] - [dict get $i0 $key]}]
            if {$di > 0} { lappend near [list $vg $vd $di] }
        }
        if {[llength $near] < 8} { usrail::fail "calibrate: cal_iv_sub has [llength $near] points of channel current, under 8" }
    }
    variable iv_pts $pts
    variable iv_near $near
    variable iv_floor [expr {0.01 * [maxabs $is]}]
    set lr [expr {log($rwire)}]
    set start {-1.2 0.5 1.3 -3.5 -2.0 0.5 -3.0 -3.0}
    set scale {0.5 0.1 0.2 0.3 0.5 0.2 0.5 0.5}
    set r [minimise "the discharge I-V" [list usrail::calibrate::iv_cost_r $lr] $start $scale]
    lassign [dict get $r x] lk vtd al lw lv0 v1 ll ld
    set params [dict create kd [expr {exp($lk)}] vtd $vtd alpha $al wd [wsoft $lw] vdsat0 [vfloor $lv0] \
        vdsat1 [expr {abs($v1)}] lambda [expr {exp($ll)}] dibl [expr {exp($ld)}]]
    return [dict create params $params err [expr {sqrt([dict get $r y] / ([llength $pts] + [llength $near]))}]]
}

# A saturation voltage from its fitted log: 10 mV at the least, so no fit can make a
# driver's tanh a step (a stiff model, and a transient that stalls).
proc usrail::calibrate::vfloor {l} {
    return [expr {0.01 + exp($l)}]
}

# The discharge device's current at gate vg and port voltage vd, its own current i
# giving the inner drain voltage behind the wiring (exp(lr) Ohm).
proc usrail::calibrate::iv_model {lk vtd al lw lv0 v1 ll lr ld vg vd i} {
    set w [wsoft $lw]
    set vdi [expr {$vd - $i * exp($lr)}]
    set ov [sp [expr {$vg - $vtd + exp($ld) * $vdi}] $w]
    set ov0 [sp [expr {-$vtd + exp($ld) * $vdi}] $w]
    set vdsat [expr {[vfloor $lv0] + abs($v1) * $ov}]
    return [expr {exp($lk) * (pow($ov, $al) - pow($ov0, $al)) * tanh($vdi / $vdsat) * (1.0 + exp($ll) * $vdi)}]
}

proc usrail::calibrate::iv_cost_r {lr lk vtd al lw lv0 v1 ll ld} {
    return [iv_cost $lk $vtd $al $lw $lv0 $v1 $ll $lr $ld]
}

# On: relative error with a floor of 1 % of the largest current; near threshold: the
# error in the logarithm (a pA floor), each point counting as one.
proc usrail::calibrate::iv_cost {lk vtd al lw lv0 v1 ll lr ld} {
    variable iv_pts
    variable iv_near
    variable iv_floor
    if {$al < 0.5 || $al > 3.0} { return 1e30 }
    set s 0.0
    foreach p $iv_pts {
        lassign $p vg vd i
        set m [iv_model $lk $vtd $al $lw $lv0 $v1 $ll $lr $ld $vg $vd $i]
        set s [expr {$s + (($m - $i) / (abs($i) + $iv_floor)) ** 2}]
    }
    foreach p $iv_near {
        lassign $p vg vd i
        set m [iv_model $lk $vtd $al $lw $lv0 $v1 $ll $lr $ld $vg $vd $i]
        set s [expr {$s + log((max($m, 0.0) + 1e-12) / ($i + 1e-12)) ** 2}]
    }
    return $s
}

# The rows of a nested DC sweep as {OUTER INNER ROW}, the outer value from its sweep.
proc usrail::calibrate::blocks {table outer_sweep what} {
    lassign $outer_sweep d0 d1 ds
    set rows [dict get $table rows]
    set n [expr {int(round(($d1 - $d0) / $ds)) + 1}]
    set per [expr {[llength $rows] / $n}]
    if {$per * $n != [llength $rows]} { usrail::fail "calibrate: $what has [llength $rows] rows, not $n blocks of one" }
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        foreach r [lrange $rows [expr {$k * $per}] [expr {($k + 1) * $per - 1}]] {
            lappend out [list [expr {$d0 + $k * $ds}] [lindex $r 0] $r]
        }
    }
    return $out
}

# The drivers: the rows of cal_drive are the forced node's sweep (inner, vs) at each
# supply of vdd_sweep (outer); only points with the forced node between the rails count.
# cal_sub adds the pull-ups near their threshold: XPF and XP3 with their gate vs below
# the rail, XP2 at each supply of sub_vdd with B at vs.
proc usrail::calibrate::fit_drive {table vdd_sweep sub sub_vdd} {
    lassign $vdd_sweep d0 d1 ds
    set vs [column $table v-sweep]
    set n [expr {int(round(($d1 - $d0) / $ds)) + 1}]
    set per [expr {[llength $vs] / $n}]
    if {$per * $n != [llength $vs]} { usrail::fail "calibrate: cal_drive has [llength $vs] rows, not $n supply steps" }
    set cols {}
    foreach name {i_pf i_p3 i_dn i_n2 i_p2 v_a} { dict set cols $name [column $table $name] }
    set data {pf {} p3 {} dn {} n2 {} p2 {}}
    set trips {}
    for {set k 0} {$k < $n} {incr k} {
        set vdd [expr {$d0 + $k * $ds}]
        set prev {}
        for {set j 0} {$j < $per} {incr j} {
            set i [expr {$k * $per + $j}]
            set v [lindex $vs $i]
            foreach name {i_pf i_p3 i_dn i_n2 i_p2 v_a} { set $name [lindex [dict get $cols $name] $i] }
            if {$v <= $vdd + 1e-9} {
                # XPF with XN3 and XNB pulling against it (B tied to VDD): add them back
                dict lappend data pf [list $vdd [expr {$vdd - $v}] [expr {-$i_pf + $i_dn}]]
                dict lappend data p3 [list $vdd [expr {$vdd - $v}] [expr {-$i_p3}]]
                dict lappend data dn [list $vdd $v $v $i_dn]
                dict lappend data n2 [list $vdd $v $i_n2]
                dict lappend data p2 [list $vdd [expr {$vdd - $v}] [expr {-$i_p2}]]
                # inv1: A falls through VDD/2 as VX rises
                if {[llength $prev] && [lindex $prev 1] >= $vdd / 2.0 && $v_a < $vdd / 2.0} {
                    lassign $prev pv pa
                    set x [expr {$pv + ($pa - $vdd / 2.0) * ($v - $pv) / ($pa - $v_a)}]
                    set slope [expr {($v_a - $pa) / ($v - $pv)}]
                    lappend trips [list $vdd $x $slope]
                }
                set prev [list $v $v_a]
            }
        }
    }
    set params [dict create]
    set err [dict create]
    set at [lmap name {i_pf i_p3 i_p2 i_n3 v_a} {
        set i [lsearch -exact [dict get $sub names] $name]
        if {$i < 0} { usrail::fail "calibrate: cal_sub has no column $name" }
        set i
    }]
    foreach b [blocks $sub $sub_vdd cal_sub] {
        lassign $b vdd v r
        if {$v > $vdd + 1e-9} { continue }
        lassign [lmap i $at {lindex $r $i}] i_pf i_p3 i_p2 i_n3 v_a
        # inv1 at low supplies: A rises through VDD/2 as VX = VDD - v falls
        if {[info exists prev_a] && $prev_vdd == $vdd && $prev_a < $vdd / 2.0 && $v_a >= $vdd / 2.0} {
            set x [expr {$prev_v + ($vdd / 2.0 - $prev_a) * ($v - $prev_v) / ($v_a - $prev_a)}]
            set slope [expr {-($v_a - $prev_a) / ($v - $prev_v)}]
            lappend trips [list $vdd [expr {$vdd - $x}] $slope]
        }
        set prev_a $v_a; set prev_v $v; set prev_vdd $vdd
        dict lappend data pf [list $v $vdd $i_pf]
        dict lappend data p3 [list $v $vdd $i_p3]
        dict lappend data p2 [list $vdd [expr {$vdd - $v}] $i_p2]
        # XN3's gate B at vs, its drain VG at VDD; XNB at VG = VDD
        dict lappend data dn [list $v $vdd $vdd $i_n3]
    }
    # inv1's switching point against the supply, where the chain works in the figures that
    # use it: from the lowest supply to trip_vmax (an event drives VX far below it at any
    # supply; the on-time and the power-up pass it between 0.5 and 1.2 V)
    variable trip_vmax
    set trips [lmap t $trips {expr {[lindex $t 0] <= $trip_vmax + 1e-9 ? $t : [continue]}}]
    set levels [lsort -unique -real [lmap t $trips {format %.6g [lindex $t 0]}]]
    if {[llength $levels] < 2} { usrail::fail "calibrate: inv1 switched at [llength $levels] supply levels up to $trip_vmax V, not at least 2" }
    lassign [linear_fit [lmap t $trips {lindex $t 0}] [lmap t $trips {lindex $t 1}]] vtrip0 vtrip
    set vsws [lsort -real [lmap t $trips {expr {-[lindex $t 0] / (2.0 * [lindex $t 2])}}]]
    set vsw [expr {min(0.1, max(0.005, [lindex $vsws [expr {[llength $vsws] / 2}]]))}]
    dict set params vtrip $vtrip
    dict set params vtrip0 $vtrip0
    dict set params vsw $vsw
    foreach {dev start} {pf {-4.0 0.6 1.5 -3.9 -2.0 -0.7} p3 {-4.0 0.6 1.5 -3.9 -2.0 -0.7}
                         n2 {-6.0 0.5 1.5 -3.9 -2.0 -0.7} p2 {-12.0 0.8 2.0 -3.9 -2.0 -0.7}} {
        set f [fit_driver $dev [dict get $data $dev] $start]
        lassign [dict get $f x] lk vt a lw lvs lvs1
        dict set params k$dev [expr {exp($lk)}]
        dict set params vt$dev $vt
        dict set params a$dev $a
        dict set params w$dev [wsoft $lw]
        dict set params vs$dev [vfloor $lvs]
        dict set params vs1$dev [expr {exp($lvs1)}]
        dict set err $dev [dict get $f err]
    }
    set f [fit_pulldown [dict get $data dn]]
    set params [dict merge $params [dict get $f params]]
    dict set err dn [dict get $f err]
    return [dict create params $params err $err]
}

# One driver k * (ov^a - ov0^a) * tanh(Vds / (vs + vs1 ov)), ov = sp(Vgs - vt, w), on points
# {Vgs Vds I}, from the subthreshold end (a few pA) to full drive: the error is in the
# logarithm, with a floor a millionth of the largest current; points of no current
# (the sweep's noise at 0) stay out.
proc usrail::calibrate::fit_driver {dev pts start} {
    # at no drain voltage the model's current is 0: what the sweep shows there is what
    # the other devices of the copy add (XN3 and XNB against XPF)
    variable drv_pts [lmap p $pts {expr {[lindex $p 2] > 0 && abs([lindex $p 1]) >= 0.02 ? $p : [continue]}}]
    variable drv_floor [expr {1e-6 * [maxabs [lmap p $pts {lindex $p 2}]]}]
    if {[llength $drv_pts] < 8} { usrail::fail "calibrate: driver $dev has [llength $drv_pts] points of current, under 8" }
    # the log error is flat where a sharp threshold leaves the subthreshold points no
    # current at all: start from a sharp and a soft one, each at two thresholds, keep the best
    set best {}
    foreach lw {-4.6 -2.8} dvt {0.0 -0.2} {
        set x0 [lreplace $start 1 1 [expr {[lindex $start 1] + $dvt}]]
        set x0 [lreplace $x0 3 3 $lw]
        set r [minimise "driver $dev" usrail::calibrate::driver_cost $x0 {1.0 0.1 0.2 0.3 0.5 0.5}]
        if {![llength $best] || [dict get $r y] < [dict get $best y]} { set best $r }
    }
    return [dict create x [dict get $best x] err [expr {sqrt([dict get $best y] / [llength $drv_pts])}]]
}

# A subthreshold width from its fitted log: 10 to 150 mV (n kT/q over the corners, and
# what an alpha-power law near its threshold needs).
proc usrail::calibrate::wsoft {l} {
    return [expr {min(0.15, 0.01 + exp($l))}]
}

# A driver's parameters from the fit's variables: {k vt a vs vs1 w} for drv.
proc usrail::calibrate::driver_args {lk vt a lw lvs lvs1} {
    return [list [expr {exp($lk)}] $vt $a [vfloor $lvs] [expr {exp($lvs1)}] [wsoft $lw]]
}

# The squared error in the logarithm of one point, with the fit's floor.
proc usrail::calibrate::log_error {m i} {
    variable drv_floor
    return [expr {log(($m + $drv_floor) / ($i + $drv_floor)) ** 2}]
}

proc usrail::calibrate::driver_cost {lk vt a lw lvs lvs1} {
    variable drv_pts
    if {$a < 0.5 || $a > 3.0} { return 1e30 }
    lassign [driver_args $lk $vt $a $lw $lvs $lvs1] k vt a vsat vsat1 w
    set s 0.0
    foreach p $drv_pts {
        lassign $p vgs vds i
        set s [expr {$s + [log_error [drv $k $vt $a $vsat $vsat1 $vgs $vds $w] $i]}]
    }
    return $s
}

# The gate's pull-downs together: XN3 (gate B, drain VG) and the bleed XNB (gate and
# drain VG), on points {B VDS_XN3 VG I}: cal_drive's (B = VDD, VG swept) and cal_sub's
# (B swept near threshold, VG = VDD), error in the logarithm as for the drivers.
proc usrail::calibrate::fit_pulldown {pts} {
    variable drv_pts [lmap p $pts {expr {[lindex $p 3] > 0 && abs([lindex $p 1]) >= 0.02 ? $p : [continue]}}]
    variable drv_floor [expr {1e-6 * [maxabs [lmap p $pts {lindex $p 3}]]}]
    if {[llength $drv_pts] < 8} { usrail::fail "calibrate: the gate's pull-downs have [llength $drv_pts] points of current, under 8" }
    set r [minimise "the gate's pull-downs" usrail::calibrate::pulldown_cost \
        {-11.0 0.6 1.5 -3.9 -2.0 -0.7 -11.0 0.6 2.0} {1.0 0.1 0.2 0.3 0.5 0.5 1.0 0.1 0.2}]
    lassign [dict get $r x] lk vt a lw lvs lvs1 lkb vtb ab
    return [dict create params [dict create kn3 [expr {exp($lk)}] vtn3 $vt an3 $a wn3 [wsoft $lw] \
        vsn3 [vfloor $lvs] vs1n3 [expr {exp($lvs1)}] kbl [expr {exp($lkb)}] vtbl $vtb abl $ab] \
        err [expr {sqrt([dict get $r y] / [llength $drv_pts])}]]
}

proc usrail::calibrate::pulldown_cost {lk vt a lw lvs lvs1 lkb vtb ab} {
    variable drv_pts
    variable von
    if {$a < 0.5 || $a > 3.0 || $ab < 0.5 || $ab > 3.0} { return 1e30 }
    lassign [driver_args $lk $vt $a $lw $lvs $lvs1] k vt a vsat vsat1 w
    set kb [expr {exp($lkb)}]
    set s 0.0
    foreach p $drv_pts {
        lassign $p vb vds vg i
        set m [expr {[drv $k $vt $a $vsat $vsat1 $vb $vds $w] + $kb * (pow([sp [expr {$vg - $vtb}] $von], $ab) - pow([sp [expr {-$vtb}] $von], $ab))}]
        set s [expr {$s + [log_error $m $i]}]
    }
    return $s
}

# Capacitances at the bench's VDD: the detector's R and C-V, the gate's C-V and its
# coupling to the drain, B's capacitance to VDD and to VSS.
proc usrail::calibrate::fit_caps {caps vdd} {
    set rdet [expr {$vdd / abs([dict get $caps i_r])}]
    set low [lmap c [dict get $caps caps] {expr {[dict get $c v] <= $vdd + 1e-9 ? $c : [continue]}}]
    if {[llength $low] < 3} { usrail::fail "calibrate: under 3 capacitance points up to $vdd V" }
    set cgd [mean [lmap c $low {dict get $c c_m}]]
    set cbd [mean [lmap c $low {dict get $c c_n}]]
    set cbs [expr {max(1e-15, [mean [lmap c $low {dict get $c c_b}]] - $cbd)}]
    set det [fit_cv "the detector's C-V" [lmap c $low {list [dict get $c v] [dict get $c c_x]}]]
    set gate [fit_cv "the gate's C-V" [lmap c $low {list [dict get $c v] [expr {[dict get $c c_g] - $cgd}]}]]
    lassign [dict get $det x] cl ch vc w
    lassign [dict get $gate x] gl gh gc gw
    return [dict create params [dict create rdet $rdet cdet $ch cdet_low $cl vcdet $vc wcdet $w \
        cg $gh cg_low $gl vcg $gc wcg $gw cgd $cgd cbd $cbd cbs $cbs] \
        err [dict create det [dict get $det err] gate [dict get $gate err]]]
}

proc usrail::calibrate::mean {values} {
    if {![llength $values]} { usrail::fail "calibrate: a mean of nothing" }
    return [expr {[::tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# C(v) = cl + (ch - cl) / (1 + exp(-(v - vc) / w)) on points {v C}: the step of a MOS C-V,
# or a flat line (cl = ch) for a MIM or MOM detector.
proc usrail::calibrate::fit_cv {what pts} {
    variable cv_pts $pts
    set cs [lmap p $pts {lindex $p 1}]
    set c0 [lindex $cs 0]
    set c1 [lindex $cs end]
    set r [minimise $what usrail::calibrate::cv_cost [list 1.0 [expr {$c1 / $c0}] 0.5 0.1] {0.1 0.1 0.1 0.05}]
    lassign [dict get $r x] a b vc w
    return [dict create x [list [expr {$a * $c0}] [expr {$b * $c0}] $vc [expr {max(0.02, abs($w))}]] \
        err [expr {sqrt([dict get $r y] / [llength $pts])}]]
}

proc usrail::calibrate::cv_cost {a b vc w} {
    variable cv_pts
    set c0 [lindex $cv_pts 0 1]
    set w [expr {max(0.02, abs($w))}]
    set s 0.0
    foreach p $cv_pts {
        lassign $p v c
        set m [expr {[sigmoid_c $a $b $vc $w $v] * $c0}]
        set s [expr {$s + (($m - $c) / $c) ** 2}]
    }
    return $s
}

# The rail's own capacitance (junctions, wiring, what the other blocks do not hold): the
# model without it (crail0 = crailj = 0) runs on cal_ramp's two ramps; what the
# transistors draw beyond it, over the ramp's rate, is the rail's C-V, fitted as
# c0 + cj / (1 + V/pj)^mj by linear least squares over a grid of pj and mj. On a slow
# ramp the chain and the detector move with the rail (VX lags, VG rises by coupling):
# the model accounts for them as the transistors do.
proc usrail::calibrate::fit_rail {info table p conditions dir} {
    usrail::fresh_dir $dir
    set osdi [usrail::beh::osdi [dict get $info name]]
    set vmax [dict get $conditions cal_ramp_v]
    set slow [dict get $conditions cal_ramp_slow]
    set fast [dict get $conditions cal_ramp_fast]
    set stim [list "Xs vs 0 cell" "Vs vs 0 pwl(0 0 $slow $vmax)" \
        "Xf vf 0 cell" "Vf vf 0 pwl(0 0 $fast $vmax $slow $vmax)"]
    set dt [dict get $conditions cal_ramp_dt]
    set bare [dict merge $p [dict create crail0 0 crailj 0 pj 0.8 mj 0.4 rg 30]]
    set m [run_model $bare $conditions $dir $osdi $stim "tran $dt $slow 0 $dt" {i_s -i(vs) i_f -i(vf)}]
    set ts [column $table time]
    set pts {}
    foreach {v i end} [list v_s i_s $slow v_f i_f $fast] {
        set rate [expr {$vmax / [seconds $end]}]
        set rest [resample [column $m time] [column $m $i] $ts]
        foreach t $ts vv [column $table $v] ii [column $table $i] r $rest {
            if {$t > 0.97 * [seconds $end] || $vv < 0.05 || $vv > $vmax - 0.05} { continue }
            lappend pts [list $vv [expr {($ii - $r) / $rate}]]
        }
    }
    if {[llength $pts] < 10} { usrail::fail "calibrate: under 10 ramp points" }
    set best {}
    for {set pj 0.3} {$pj < 1.25} {set pj [expr {$pj + 0.05}]} {
        for {set mj 0.05} {$mj < 0.71} {set mj [expr {$mj + 0.05}]} {
            set f [ls2 $pts $pj $mj]
            if {![llength $best] || [dict get $f sse] < [dict get $best sse]} { set best $f }
        }
    }
    set mean [mean [lmap q $pts {lindex $q 1}]]
    return [dict create params [dict create crail0 [dict get $best c0] crailj [dict get $best cj] \
        pj [dict get $best pj] mj [dict get $best mj]] \
        err [expr {sqrt([dict get $best sse] / [llength $pts]) / abs($mean)}]]
}

proc usrail::calibrate::seconds {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> num unit]} {
        return [expr {$num * ($unit eq "" ? 1.0 : [dict get $scale $unit])}]
    }
    usrail::fail "calibrate: '$text' is not a time"
}

# c0 + cj * g(v), g = (1 + v/pj)^-mj: least squares with c0, cj >= 0.
proc usrail::calibrate::ls2 {pts pj mj} {
    set sg 0.0; set sgg 0.0; set sy 0.0; set sgy 0.0; set n 0
    foreach q $pts {
        lassign $q v y
        set g [expr {pow(1.0 + $v / $pj, -$mj)}]
        set sg [expr {$sg + $g}]; set sgg [expr {$sgg + $g * $g}]
        set sy [expr {$sy + $y}]; set sgy [expr {$sgy + $g * $y}]
        incr n
    }
    set d [expr {$n * $sgg - $sg * $sg}]
    set cj [expr {$d == 0 ? 0.0 : ($n * $sgy - $sg * $sy) / $d}]
    set c0 [expr {($sy - $cj * $sg) / $n}]
    if {$cj < 0} { set cj 0.0; set c0 [expr {$sy / $n}] }
    if {$c0 < 0} { set c0 0.0; set cj [expr {$sgg > 0 ? max(0.0, $sgy / $sgg) : 0.0}] }
    set sse 0.0
    foreach q $pts {
        lassign $q v y
        set sse [expr {$sse + ($y - $c0 - $cj * pow(1.0 + $v / $pj, -$mj)) ** 2}]
    }
    return [dict create c0 $c0 cj $cj pj $pj mj $mj sse $sse]
}

proc usrail::calibrate::leak_at {p v} {
    set vt [expr {8.617333262e-5 * ([dict get $p tref] + 273.15)}]
    if {$v <= 0} { return 0.0 }
    return [expr {[dict get $p ileak] * exp(($v - [dict get $p vref]) / [dict get $p vdibl]) \
        * (1.0 - exp(-$v / $vt)) / (1.0 - exp(-[dict get $p vref] / $vt))}]
}

# The 10 ns step. The detector's R and C come from the AC sweeps; the step says where
# inv1 lets go under load: while the discharge device conducts, the VSS wiring it shares
# with the chain lifts inv1's ground, so A falls through VDD/2 with VX above its DC
# switching point. rtrip is that rise per ampere of the port's current then (the chain's
# own current is microamperes). Then B rises through XP2, whose source is the drooped
# inner VDD: kp2 is scaled so that B reaches VDD/2 when the transistors' B does (the
# charge of B integrated here with the fitted XP2 and B's capacitances).
proc usrail::calibrate::fit_step {table p conditions} {
    set vdd [dict get $conditions vdd]
    set t0 [seconds [dict get $conditions step]]
    set ts [column $table time]
    set vx [column $table v_x]
    set va [column $table v_a]
    set vb [column $table v_b]
    set is [column $table i_s]
    set t_a [crossing $ts $va [expr {$vdd / 2.0}] fall $t0]
    if {$t_a eq ""} {
        # inv1 never switched: the transistor's detector never tripped the chain
        return [dict create params {rtrip 0.0} err {fired 0}]
    }
    set out [dict create]
    set err [dict create]
    set vx_a [interp_at $ts $vx $t_a]
    set shift [expr {$vx_a - [dict get $p vtrip] * $vdd - [dict get $p vtrip0]}]
    set i_a [interp_at $ts $is $t_a]
    dict set out rtrip [rtrip $p $vdd $shift $i_a]
    dict set err trip_shift $shift
    # the detector's R and C against the transistors' VX: time to reach vx_a from VX at
    # the step's end (recorded, not fitted)
    set t_model [detector_time $p $vdd [interp_at $ts $vx $t0] $vx_a]
    if {$t_model ne ""} { dict set err rc_ratio [expr {$t_model / ($t_a - $t0)}] }
    set t_b [crossing $ts $vb [expr {$vdd / 2.0}] rise $t_a]
    if {$t_b ne ""} {
        set tb_model [b_time $p $vdd [interp_at $ts $vb $t_a]]
        set s [expr {$tb_model / ($t_b - $t_a)}]
        dict set out kp2 [expr {[dict get $p kp2] * $s}]
        dict set err kp2_scale $s
    }
    return [dict create params $out err $err]
}

# rtrip from the step's shift and the port current then. Read only where the device
# still conducted when inv1 let go (rtrip_imin: a clamp that barely fired, the MOS
# detector cold, lets go with a few microamperes, and the quotient means nothing), and
# bounded so that the model cannot hold itself on at a stiff VDD: with VG at the rail
# and VX at VDD, the ground rise must stay under half of what would switch inv1 back,
# (1 - vtrip) VDD - vtrip0 over (1 - vtrip) times the device's current there.
namespace eval usrail::calibrate { variable rtrip_imin 0.01 }

proc usrail::calibrate::rtrip {p vdd shift i_a} {
    variable rtrip_imin
    if {$i_a < $rtrip_imin || $shift <= 0} { return 0.0 }
    set vt [dict get $p vtrip]
    set r [expr {$shift / ((1.0 - $vt) * $i_a)}]
    set i_on [iv_at $p $vdd $vdd]
    set latch [expr {((1.0 - $vt) * $vdd - [dict get $p vtrip0]) / ((1.0 - $vt) * $i_on)}]
    return [expr {min($r, 0.5 * $latch)}]
}

# The discharge device's current at gate vg and port voltage vd, behind rwire (solved by
# bisection on the inner drain voltage: a fixed count of halvings).
proc usrail::calibrate::iv_at {p vg vd} {
    set lk [expr {log([dict get $p kd])}]
    set lv0 [expr {log([dict get $p vdsat0] - 0.01)}]
    set ll [expr {log([dict get $p lambda])}]
    set lr [expr {log([dict get $p rwire])}]
    set ld [expr {log([dict get $p dibl])}]
    set lo 0.0
    set hi [expr {$vd / [dict get $p rwire]}]
    for {set n 0} {$n < 60} {incr n} {
        set i [expr {($lo + $hi) / 2}]
        set m [iv_model $lk [dict get $p vtd] [dict get $p alpha] [expr {log([dict get $p wd] - 0.01)}] $lv0 [dict get $p vdsat1] $ll $lr $ld $vg $vd $i]
        if {$m > $i} { set lo $i } else { set hi $i }
    }
    return [expr {($lo + $hi) / 2}]
}

# First time after t_from that ys crosses level in the direction given; "" when never.
proc usrail::calibrate::crossing {ts ys level dir t_from} {
    set level [expr {double($level)}]
    set pt ""; set py ""
    foreach t $ts y $ys {
        set t [expr {double($t)}]
        set y [expr {double($y)}]
        if {$pt ne "" && (($dir eq "fall" && $py >= $level && $y < $level) || ($dir eq "rise" && $py <= $level && $y > $level))} {
            set x [expr {$pt + ($level - $py) * ($t - $pt) / ($y - $py)}]
            # a crossing before t_from is not one after it
            if {$x >= $t_from} { return $x }
        }
        set pt $t; set py $y
    }
    return ""
}

# Time for the model's detector node to charge from vx0 to level through rdet at a
# steady rail: dq(VX)/dt = (VDD - VX) / rdet, integrated in charge steps.
proc usrail::calibrate::detector_time {p vdd vx0 level} {
    if {$level <= $vx0} { return 0.0 }
    if {$level >= $vdd} { return "" }
    set n 2000
    set dv [expr {($level - $vx0) / $n}]
    set t 0.0
    for {set i 0} {$i < $n} {incr i} {
        set v [expr {$vx0 + ($i + 0.5) * $dv}]
        set c [sigmoid_c [dict get $p cdet_low] [dict get $p cdet] [dict get $p vcdet] [dict get $p wcdet] $v]
        set t [expr {$t + $c * $dv * [dict get $p rdet] / ($vdd - $v)}]
    }
    return $t
}

# Time for B to charge from vb0 to VDD/2 through XP2 (A low) at a steady rail.
proc usrail::calibrate::b_time {p vdd vb0} {
    set level [expr {$vdd / 2.0}]
    if {$level <= $vb0} { return 0.0 }
    set n 2000
    set dv [expr {($level - $vb0) / $n}]
    set cb [expr {[dict get $p cbd] + [dict get $p cbs]}]
    set t 0.0
    for {set i 0} {$i < $n} {incr i} {
        set v [expr {$vb0 + ($i + 0.5) * $dv}]
        set i_p2 [drv [dict get $p kp2] [dict get $p vtp2] [dict get $p ap2] [dict get $p vsp2] [dict get $p vs1p2] $vdd [expr {$vdd - $v}] [dict get $p wp2]]
        if {$i_p2 <= 0} { usrail::fail "calibrate: XP2's fitted current is not positive at B = $v V" }
        set t [expr {$t + $cb * $dv / $i_p2}]
    }
    return $t
}

# The gate's distribution. The drivers charge VG, where the transistor bench reads it;
# the 480 fingers' gates follow through the gate wiring, so on the stiff rail steps the
# current lags VG by about rg * cg. rg is the one parameter left to the model in the
# loop: the model runs on cal_rail's own stimulus, and a golden-section search over
# log(rg), a fixed count of steps, minimises the current's rms error against the
# transistors' over the whole window, both steps.
namespace eval usrail::calibrate {
    variable rg_range {0.1 1000.0}
    variable rg_steps 24
}

proc usrail::calibrate::fit_rg {info p table conditions dir} {
    variable rg_range
    variable rg_steps
    variable von
    usrail::fresh_dir $dir
    set osdi [usrail::beh::osdi [dict get $info name]]
    set ts [column $table time]
    set ref [list [column $table i_1] [column $table i_2]]
    set norm 0.0
    foreach is $ref { foreach i $is { set norm [expr {$norm + $i * $i}] } }
    set a [expr {log([lindex $rg_range 0])}]
    set b [expr {log([lindex $rg_range 1])}]
    set r [expr {(sqrt(5.0) - 1) / 2}]
    set c [expr {$b - $r * ($b - $a)}]
    set d [expr {$a + $r * ($b - $a)}]
    set fc [rg_cost $p $conditions $dir $osdi [expr {exp($c)}] $ts $ref $norm]
    set fd [rg_cost $p $conditions $dir $osdi [expr {exp($d)}] $ts $ref $norm]
    for {set i 0} {$i < $rg_steps} {incr i} {
        if {$fc < $fd} {
            set b $d; set d $c; set fd $fc
            set c [expr {$b - $r * ($b - $a)}]
            set fc [rg_cost $p $conditions $dir $osdi [expr {exp($c)}] $ts $ref $norm]
        } else {
            set a $c; set c $d; set fc $fd
            set d [expr {$a + $r * ($b - $a)}]
            set fd [rg_cost $p $conditions $dir $osdi [expr {exp($d)}] $ts $ref $norm]
        }
    }
    set x [expr {($a + $b) / 2}]
    set rg [expr {exp($x)}]
    foreach edge $rg_range {
        if {abs(log($rg / $edge)) < 0.05} {
            usrail::fail "calibrate: the gate resistance came out at the edge of its search, $rg Ohm (range $rg_range)"
        }
    }
    return [dict create params [dict create rg $rg] \
        err [rg_cost $p $conditions $dir $osdi $rg $ts $ref $norm]]
}

# The model on cal_rail's steps: rms current error over the window, relative to the
# transistors' rms current.
proc usrail::calibrate::rg_cost {p conditions dir osdi rg ts ref norm} {
    dict set p rg $rg
    set stim [list \
        "X1 v1 0 cell" "V1 v1 0 pwl(0 0 [dict get $conditions cal_rail_rise] [dict get $conditions cal_rail_v1])" \
        "X2 v2 0 cell" "V2 v2 0 pwl(0 0 [dict get $conditions cal_rail_rise] [dict get $conditions cal_rail_v2])"]
    set tran "tran [dict get $conditions cal_rail_dt] [dict get $conditions cal_rail_win] 0 [dict get $conditions cal_rail_dt] uic"
    set m [run_model $p $conditions $dir $osdi $stim $tran {i_1 -i(v1) i_2 -i(v2)}]
    set err 0.0
    foreach is $ref col {i_1 i_2} {
        foreach y [resample [column $m time] [column $m $col] $ts] i $is {
            set err [expr {$err + ($y - $i) ** 2}]
        }
    }
    return [expr {sqrt($err / $norm)}]
}

# ys(t) at the times ts, linearly interpolated (ts and t both rising).
proc usrail::calibrate::resample {t ys ts} {
    set out {}
    set j 0
    set n [llength $t]
    foreach x $ts {
        while {$j < $n - 2 && [lindex $t [expr {$j + 1}]] < $x} { incr j }
        set t0 [lindex $t $j]; set t1 [lindex $t [expr {$j + 1}]]
        set y0 [lindex $ys $j]; set y1 [lindex $ys [expr {$j + 1}]]
        lappend out [expr {$t1 == $t0 ? $y0 : $y0 + ($y1 - $y0) * ($x - $t0) / ($t1 - $t0)}]
    }
    return $out
}

# Runs the model (parameters p) as subcircuit `cell` under the stimulus lines and the
# analysis line, in dir; returns the table of the named vectors {NAME EXPR ...}.
proc usrail::calibrate::run_model {p conditions dir osdi stimulus analysis vectors} {
    variable von
    dict set p von $von
    set lets [lmap {n e} $vectors {string cat "let $n = $e"}]
    set text [concat [list "* calibration: the model in the loop" \
        [card m [dict merge [dict create gfloor 1e-15] $p]] \
        ".subckt cell VDD VSS" "Nclamp VDD VSS VG m" ".ends cell"] $stimulus \
        [list ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "pre_osdi $osdi" "stop after [dict get $conditions max_steps]" $analysis] $lets \
        [list "wrdata model.txt [join [dict keys $vectors] { }]" \
        "echo usrail calibration done: model" ".endc" ".end"]]
    usrail::write_text [file join $dir model.spice] [join $text \n]\n
    file delete [file join $dir model.txt]
    lassign [usrail::jobs::run_one "model" $dir [list ngspice -b model.spice]] code out
    if {$code != 0 || ![regexp -line {^usrail calibration done: model\s*$} $out]} {
        usrail::fail "calibrate: the model did not run in $dir (see [file join $dir run.out])"
    }
    foreach line [split $out \n] {
        if {[usrail::ngspice::is_problem $line] || [regexp -nocase {unrecognized parameter} $line]} {
            usrail::fail "calibrate: the model in $dir: [string trim $line]"
        }
    }
    if {[regexp {condition met:\s*stop\s+after} $out]} { usrail::fail "calibrate: the model in $dir stopped at its step bound" }
    return [read_table [file join $dir model.txt]]
}

# A .model card, the parameters in the model's order (any others after them).
proc usrail::calibrate::card {name p} {
    variable order
    set names [concat [lmap n $order {expr {[dict exists $p $n] ? $n : [continue]}}] \
        [lmap n [dict keys $p] {expr {$n in $order ? [continue] : $n}}]]
    set lines [list ".model $name rclamp_beh"]
    set row {}
    foreach n $names {
        lappend row "$n=[format %.6g [dict get $p $n]]"
        if {[llength $row] == 5} { lappend lines "+ [join $row { }]"; set row {} }
    }
    if {[llength $row]} { lappend lines "+ [join $row { }]" }
    return [join $lines \n]
}

# The stiff rail step: when the gate reaches half the rail, at each height (recorded in
# the parameter file beside the fit, for the model's own check against it).
proc usrail::calibrate::gate_rise {table conditions} {
    set ts [column $table time]
    set out {}
    foreach {g v} [list g_1 [dict get $conditions cal_rail_v1] g_2 [dict get $conditions cal_rail_v2]] {
        set t [crossing $ts [column $table $g] [expr {$v / 2.0}] rise 0]
        dict set out $v [expr {$t eq "" ? "never" : $t}]
    }
    return $out
}

# ---- across corners --------------------------------------------------------------------

# tcleak: d ln(ileak) / dT between this corner and the calibrated corner of the same FET
# section, R/C set and extraction style nearest in temperature. A corner calibrated alone
# takes it from the committed file of such a corner, else it stays 0 and says so.
proc usrail::calibrate::temperature_pass {spec fits} {
    dict for {cell corners} $fits {
        dict for {c f} $corners {
            set def [usrail::spec::corner $spec $c]
            set best ""
            foreach other [dict keys [dict get $spec corners]] {
                if {$other eq $c} { continue }
                set od [usrail::spec::corner $spec $other]
                if {[dict get $od fet] ne [dict get $def fet] || [dict get $od rc] ne [dict get $def rc] ||
                    [dict get $od rcx] ne [dict get $def rcx] || [dict get $od temp] == [dict get $def temp]} { continue }
                set il ""
                if {[dict exists $corners $other]} {
                    set il [dict get $corners $other params ileak]
                } else {
                    set il [committed_ileak $cell $other]
                }
                if {$il eq ""} { continue }
                set dt [expr {abs([dict get $od temp] - [dict get $def temp])}]
                if {$best eq "" || $dt < [lindex $best 0]} { set best [list $dt [dict get $od temp] $il $other] }
            }
            if {$best eq ""} {
                dict set fits $cell $c params tcleak 0.0
                dict set fits $cell $c tc_from "none: no other temperature of this FET section calibrated"
                continue
            }
            lassign $best - t1 il1 other
            set il0 [dict get $f params ileak]
            dict set fits $cell $c params tcleak [expr {log($il1 / $il0) / ($t1 - [dict get $def temp])}]
            dict set fits $cell $c tc_from $other
        }
    }
    return $fits
}

proc usrail::calibrate::committed_ileak {cell corner} {
    set path [usrail::beh::param_file $cell $corner]
    if {![file readable $path]} { return "" }
    if {[regexp -line {\mileak=([-+0-9.eE]+)} [usrail::read_text $path] -> v]} { return $v }
    return ""
}

# ---- the parameter file ------------------------------------------------------------------

# Parameter order in the card: as the model declares them.
namespace eval usrail::calibrate {
    variable order {
        ileak vref vdibl tref tcleak
        rdet cdet cdet_low vcdet wcdet
        crail0 crailj pj mj
        vtrip vtrip0 vsw rtrip von
        kpf vtpf apf wpf vspf vs1pf kp3 vtp3 ap3 wp3 vsp3 vs1p3
        kn3 vtn3 an3 wn3 vsn3 vs1n3 kbl vtbl abl
        kn2 vtn2 an2 wn2 vsn2 vs1n2 kp2 vtp2 ap2 wp2 vsp2 vs1p2
        cbd cbs
        cg cg_low vcg wcg cgd rg
        kd vtd alpha wd vdsat0 vdsat1 lambda dibl rwire
    }
}

proc usrail::calibrate::write_params {spec info corner_name fit} {
    variable order
    variable von
    set cell [dict get $info name]
    set corner [usrail::spec::corner $spec $corner_name]
    set p [dict merge [dict get $fit params] [dict create von $von]]
    foreach name $order {
        if {![dict exists $p $name]} { usrail::fail "calibrate: $cell $corner_name: no fitted value of $name" }
        set v [dict get $p $name]
        if {![string is double -strict $v] || $v != $v} { usrail::fail "calibrate: $cell $corner_name: $name came out '$v'" }
    }
    set model ${cell}_$corner_name
    set src [usrail::beh::source $cell]
    set record [dict create cell $cell corner $corner_name \
        fitted_on [usrail::inputs::transistor_print $info $corner] model [usrail::inputs::file_print $src]]
    set q [dict get $fit quality]
    set lines [list \
        "* $cell behavioural view at $corner_name ($corner): parameters of the model" \
        "* [file tail $src] (module rclamp_beh), fitted by `usrail calibrate` from transistor sweeps of" \
        "* the extracted netlist at this corner (cells/[dict get $info folder]/bench/calibrate/). Do not edit:" \
        "* rerun the calibration. `usrail check` fails the behavioural rows when the transistor" \
        "* view this was fitted on has changed (the record below)." \
        "* fit quality (rms relative error): [quality_line $q]" \
        "* tcleak from: [dict get $fit tc_from]" \
        "* usrail calibration: $record" \
        [card $model [dict filter $p script {k v} {expr {$k in $order}}]]]
    lappend lines \
        "* the drop-in subcircuit: ports as the transistor view's; VG, the discharge gate, kept inside" \
        ".subckt $cell VDD VSS" \
        "Nclamp VDD VSS VG $model" \
        ".ends $cell"
    set path [usrail::beh::param_file $cell $corner_name]
    usrail::write_text $path [join $lines \n]\n
    return $path
}

proc usrail::calibrate::quality_line {q} {
    set parts {}
    lappend parts [format "leakage %.2g" [dict get $q leak]]
    lappend parts [format "discharge I-V %.2g" [dict get $q iv]]
    dict for {dev e} [dict get $q drive] { lappend parts [format "%s %.2g" $dev $e] }
    lappend parts [format "detector C-V %.2g" [dict get $q caps det]]
    lappend parts [format "gate C-V %.2g" [dict get $q caps gate]]
    lappend parts [format "rail C-V %.2g" [dict get $q rail]]
    lappend parts [format "current on the stiff rail steps %.2g" [dict get $q rg]]
    dict for {k v} [dict get $q step] { lappend parts [format "%s %.3g" $k $v] }
    dict for {v t} [dict get $q rail_step] {
        lappend parts [expr {$t eq "never" ? "gate never at half of a $v V step" : [format "gate at half of a %s V step %.3g ns" $v [expr {$t * 1e9}]]}]
    }
    return [join $parts {, }]
}

proc usrail::calibrate::summary {fit} {
    set p [dict get $fit params]
    return [format "ileak %.3g nA, rdet %.4g kOhm, cdet %.3g pF (%.3g at 0 V), crail %.3g+%.3g pF, vtrip %.3f, kd %.3g, rwire %.3g Ohm" \
        [expr {[dict get $p ileak] * 1e9}] [expr {[dict get $p rdet] * 1e-3}] [expr {[dict get $p cdet] * 1e12}] \
        [expr {[dict get $p cdet_low] * 1e12}] [expr {[dict get $p crail0] * 1e12}] [expr {[dict get $p crailj] * 1e12}] \
        [dict get $p vtrip] [dict get $p kd] [dict get $p rwire]]
}
