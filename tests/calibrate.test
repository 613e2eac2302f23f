# The behavioural view's calibration (lib/usrail/calibrate.tcl), unit by unit, without the
# kit's sweeps: nothing here runs ngspice. The readers of the sweeps' outputs (tables,
# cal_cap's printed lines, a run's verdict) on recorded and garbled outputs
# (tests/cases/calibrate/); the fits on synthetic data made from known parameters with
# the model's own formulas (usrail::calibrate::drv, iv_model, the leakage law with the
# thermal voltage the fit uses), which each fit must give back; the fitting tools
# (Nelder-Mead's bound, crossings, interpolation, the line and the rail C-V's two-term
# least squares); what fit_drive makes of cal_drive and cal_sub (each fit's points, with
# the fits replaced by recorders, and inv1's trip from its transfer columns); the
# temperature pass across corners (tests/cases/calibrate/temps.spec). These are unit
# tests of the procedures as they are: a changed signature fails them, by name.
#
# Known misses, found writing this file (reported to the lead; each test stays in and
# fails until calibrate.tcl is mended):
#   cal-table-garbled       read_table takes "nan" for a number, and an unbalanced quote
#                           raises Tcl's own error, not a usrail one-line reason
#   cal-minimise-runaway    a cost that keeps decreasing (-x) ends in Tcl's arithmetic
#                           error (domain error), not the fit's one-line failure
#   cal-minimise-vanishing  a cost that decreases towards 0 without a minimum (exp(-x))
#                           returns a "converged" result: tcllib's -ftol is also an
#                           absolute floor under |y|
#   cal-crossing-before     crossing returns a crossing before t_from (the segment that
#                           holds t_from counts whole)
#   cal-integer-inputs      crossing and interp_at divide as integers when every input is
#                           an integer (1/2 = 0)
#   cal-linear-fit-one-x    linear_fit over one x value whose sums do not cancel exactly
#                           (1.2, three times) returns a line instead of failing
#   cal-drive-trip-one      fit_drive counts inv1's trips, not supply levels: switching
#                           only at 1.2 V, a supply of both sweeps, passes its "at least
#                           2" gate and fits a line through 1.2 and 1.2000000000000002 V
#                           (vtrip 0.5, vtrip0 0.018 for a true 0.34, 0.21)

# {errorcode MESSAGE one-line}: how a call failed ("none" when it did not).
proc cal_fails {script} {
    set code [catch {uplevel 1 $script} msg opts]
    set ec [expr {$code ? [lindex [dict get $opts -errorcode] 0] : "none"}]
    return [list $ec $msg [expr {[string first \n $msg] < 0}]]
}

# The largest relative error of model against data, with the fits' own floor: a fraction
# (1 %) of the largest data value, so that currents near 0 are judged on the scale of
# the sweep.
proc cal_worst {pairs} {
    set top 0.0
    foreach {m y} $pairs { set top [expr {max($top, abs($y))}] }
    set w 0.0
    foreach {m y} $pairs { set w [expr {max($w, abs($m - $y) / (abs($y) + 0.01 * $top))}] }
    return $w
}

proc cal_rel {a b} {
    return [expr {abs($a - $b) / abs(double($b))}]
}

# ---- read_table ------------------------------------------------------------------------

test cal-table-good {a wrdata table (wr_singlescale, wr_vecnames): its names, rows and columns} -body {
    set t [usrail::calibrate::read_table [case calibrate table_good.txt]]
    list [lrange [dict get $t names] 0 end] [llength [dict get $t rows]] \
        [lmap v [usrail::calibrate::column $t i_supply] {format %.6g $v}] \
        [lindex [cal_fails {usrail::calibrate::column $t i_port}] 0]
} -result {{v-sweep i_supply v_a} 3 {1.39892e-28 5.55596e-11 8.17121e-11} USRAIL}

# each bad table is refused with a one-line usrail reason naming the file (and the line)
foreach {name file pattern} {
    text    table_text.txt   {usrail: calibrate: */table_text.txt line 3: 'abc' is not a number}
    short   table_short.txt  {usrail: calibrate: */table_short.txt line 3 has 2 columns, not 3}
    empty   table_empty.txt  {usrail: calibrate: */table_empty.txt has no rows}
    header  table_header.txt {usrail: calibrate: */table_header.txt has no rows}
    missing table_gone.txt   {usrail: calibrate: no table */table_gone.txt}
} {
    test cal-table-bad-$name "read_table: $file is refused in one line" -body {
        lassign [cal_fails {usrail::calibrate::read_table [case calibrate $file]}] ec msg one
        list $ec [string match $pattern $msg] $one
    } -result {USRAIL 1 1}
}

test cal-table-garbled {read_table: a "nan" cell (not a number) and a cell with an unbalanced quote are refused in one line} -body {
    lmap file {table_nan.txt table_quote.txt} {
        lassign [cal_fails {usrail::calibrate::read_table [case calibrate $file]}] ec msg one
        list $ec [string match "usrail: calibrate: */$file line 3*" $msg] $one
    }
} -result {{USRAIL 1 1} {USRAIL 1 1}}

# ---- read_caps -------------------------------------------------------------------------

test cal-caps-good {read_caps: the detector current and one dict per bias of cal_cap's printed lines} -body {
    set c [usrail::calibrate::read_caps [case calibrate caps_good]]
    list [dict get $c i_r] [llength [dict get $c caps]] [lmap d [dict get $c caps] {dict get $d v}] \
        [dict keys [lindex [dict get $c caps] 0]] [dict get [lindex [dict get $c caps] 2] c_x]
} -result {1.204567E-05 3 {0 0.6 1.2} {v c_g c_m c_b c_n c_x} 2.32084E-12}

foreach {name pattern} {
    no_ir   {usrail: calibrate: */caps_no_ir: no figure i_r}
    garbled {usrail: calibrate: */caps_garbled: bad line 'usrail cap v = 0.6 c_g 4.81184E-12 *'}
    none    {usrail: calibrate: */caps_none: no capacitance lines}
} {
    test cal-caps-bad-$name "read_caps: caps_$name is refused in one line" -body {
        lassign [cal_fails {usrail::calibrate::read_caps [case calibrate caps_$name]}] ec msg one
        list $ec [string match $pattern $msg] $one
    } -result {USRAIL 1 1}
}

# ---- run_problem -----------------------------------------------------------------------

test cal-run-clean {run_problem: a sweep that reached its end, wrote its table and exited 0 has no problem} -body {
    usrail::calibrate::run_problem [case calibrate run_clean] cal_leak 0
} -result {}

test cal-run-problems {run_problem: each way a sweep goes wrong gives its reason} -body {
    lmap {dir deck code} {run_nodone cal_leak 0 run_error cal_leak 0 run_stopped cal_step 0 run_clean cal_leak 1
            run_notable cal_leak 0 run_clean cal_iv 0} {
        usrail::calibrate::run_problem [case calibrate $dir] $deck $code
    }
} -result {{it did not reach its end} {Error: no such vector xdut.b} {tran simulation interrupted; stopped at its step bound of 20000 timepoints} {ngspice exit code 1} {no table cal_leak.txt} {it did not reach its end; no table cal_iv.txt; no table cal_iv_sub.txt}}

# ---- the leakage fit ---------------------------------------------------------------------

# A cal_leak table of the model's leakage law: ileak at vref, an e-fold per vdibl, the
# thermal-voltage factor (1 - e^-V/vt) / (1 - e^-vref/vt) at temp (as fit_leak writes it).
proc cal_leak_table {ileak vdibl temp {vref 1.2} {vs {}}} {
    set vt [expr {8.617333262e-5 * ($temp + 273.15)}]
    if {![llength $vs]} { for {set k 0} {$k <= 66} {incr k} { lappend vs [expr {0.02 * $k}] } }
    set rows {}
    foreach v $vs {
        set i [expr {$v == 0 ? 0.0 : $ileak * exp(($v - $vref) / $vdibl) * (1.0 - exp(-$v / $vt)) / (1.0 - exp(-$vref / $vt))}]
        lappend rows [list $v $i]
    }
    return [dict create names {v-sweep i_supply} rows $rows]
}

test cal-leak-recover {fit_leak gives back ileak and vdibl of its own law within 0.1 %, at -40, 27 and 85 C, with tref the temperature} -body {
    set out {}
    foreach {ileak vdibl temp} {1.93e-10 1.65 27 9.8e-9 0.9 85 2e-12 3.0 -40} {
        set p [dict get [usrail::calibrate::fit_leak [cal_leak_table $ileak $vdibl $temp] 1.2 $temp] params]
        lappend out [expr {[cal_rel [dict get $p ileak] $ileak] < 1e-3}] [expr {[cal_rel [dict get $p vdibl] $vdibl] < 1e-3}] \
            [dict get $p vref] [dict get $p tref]
    }
    set out
} -result {1 1 1.2 27 1 1 1.2 85 1 1 1.2 -40}

# Above leak_vmin (0.5 V) the thermal-voltage factor is 1 to 1e-8; from 40 mV up it is
# not (0.79 at 27 C): the fit gives back its law there too only with the factor as it
# writes it, the temperature in kelvin.
test cal-leak-thermal {fit_leak with its floor at 40 mV, where the thermal-voltage factor matters, gives back vdibl within 0.1 % at -40 and 85 C} -body {
    set saved $usrail::calibrate::leak_vmin
    set usrail::calibrate::leak_vmin 0.04
    try {
        lmap {vdibl temp} {1.65 -40 0.9 85} {
            set p [dict get [usrail::calibrate::fit_leak [cal_leak_table 1e-9 $vdibl $temp] 1.2 $temp] params]
            expr {[cal_rel [dict get $p vdibl] $vdibl] < 1e-3}
        }
    } finally {
        set usrail::calibrate::leak_vmin $saved
    }
} -result {1 1}

test cal-leak-at-vref {fit_leak: ileak is the sweep's own current at vref (a point 3 % off the law stays as measured; between points, interpolated)} -body {
    set t [cal_leak_table 1.93e-10 1.65 27]
    set rows [dict get $t rows]
    set k [lsearch -real -index 0 $rows 1.2]
    set bumped [expr {1.03 * [lindex $rows $k 1]}]
    lset rows $k 1 $bumped
    dict set t rows $rows
    set at [dict get [usrail::calibrate::fit_leak $t 1.2 27] params ileak]
    # vdd between two points of the sweep: the straight line between them
    set lo [lindex $rows [expr {$k + 1}]]
    set hi [lindex $rows [expr {$k + 2}]]
    set between [dict get [usrail::calibrate::fit_leak $t 1.23 27] params ileak]
    set want [expr {[lindex $lo 1] + ([lindex $hi 1] - [lindex $lo 1]) * (1.23 - [lindex $lo 0]) / ([lindex $hi 0] - [lindex $lo 0])}]
    list [expr {$at == $bumped}] [expr {[cal_rel $between $want] < 1e-12}] [dict get [usrail::calibrate::fit_leak $t 1.23 27] params vref]
} -result {1 1 1.23}

# leak_vmin is 0.5 V: points at or above it count, and only positive ones
test cal-leak-points-past {fit_leak: two usable points fail in one line (0.49 V is under leak_vmin; a negative current does not count)} -body {
    set out {}
    foreach {vs negative} {{0.1 0.49 0.5 1.2} {} {0.1 0.5 0.8 1.2} 0.8} {
        set t [cal_leak_table 1.93e-10 1.65 27 1.2 $vs]
        set rows [dict get $t rows]
        if {$negative ne ""} { lset rows [lsearch -real -index 0 $rows $negative] 1 -1e-12 }
        dict set t rows $rows
        lappend out {*}[cal_fails {usrail::calibrate::fit_leak $t 1.2 27}]
    }
    set out
} -result {USRAIL {usrail: calibrate: leakage sweep has under 3 positive points above 0.5 V} 1 USRAIL {usrail: calibrate: leakage sweep has under 3 positive points above 0.5 V} 1}

test cal-leak-points-inside {fit_leak: three usable points, the lowest exactly at leak_vmin, fit} -body {
    set p [dict get [usrail::calibrate::fit_leak [cal_leak_table 1.93e-10 1.65 27 1.2 {0.1 0.5 0.8 1.2}] 1.2 27] params]
    list [expr {[cal_rel [dict get $p vdibl] 1.65] < 1e-3}] [expr {[cal_rel [dict get $p ileak] 1.93e-10] < 1e-3}]
} -result {1 1}

test cal-leak-vref-not-positive {fit_leak: no current, or a negative one, at vref fails in one line; the smallest positive one fits} -body {
    set out {}
    foreach i {0.0 -1e-15 1e-30} {
        set t [cal_leak_table 1.93e-10 1.65 27]
        set rows [dict get $t rows]
        lset rows [lsearch -real -index 0 $rows 1.2] 1 $i
        dict set t rows $rows
        lassign [cal_fails {usrail::calibrate::fit_leak $t 1.2 27}] ec msg one
        lappend out $ec [string match "usrail: calibrate: standby current at 1.2 V is not positive (*A)" $msg] $one
    }
    set out
} -result {USRAIL 1 1 USRAIL 1 1 none 0 1}

# ---- the drivers and the discharge device ------------------------------------------------

# A driver's parameters {k vt a w vs vs1} from fit_driver's vector {lk vt a lw lvs lvs1},
# as fit_drive maps them (the tool's own wsoft and vfloor).
proc cal_driver_params {x} {
    lassign $x lk vt a lw lvs lvs1
    return [list [expr {exp($lk)}] $vt $a [usrail::calibrate::wsoft $lw] [usrail::calibrate::vfloor $lvs] [expr {exp($lvs1)}]]
}

# A driver's current, parameters {k vt a w vs vs1} (usrail::calibrate::drv)
proc cal_drv {p vgs vds} {
    lassign $p k vt a w vs vs1
    return [usrail::calibrate::drv $k $vt $a $vs $vs1 $vgs $vds $w]
}

# Points {Vgs Vds I} of one driver at cal_drive's grid (Vgs the supply, 0.6 to 3 V; the
# forced node from 0 to the supply in 0.15 V steps, Vds what is left of the supply) and
# cal_sub's (the supply 0.5 to 1.5 V, the gate vs 0 to 0.9 V below it: Vgs = vs, Vds the
# supply), as fit_drive gathers XPF's.
proc cal_driver_pts {p} {
    set pts {}
    foreach vdd {0.6 1.2 1.8 2.4 3.0} {
        for {set j 0} {$j <= 20 && 0.15 * $j <= $vdd + 1e-9} {incr j} {
            set vds [expr {$vdd - 0.15 * $j}]
            lappend pts [list $vdd $vds [cal_drv $p $vdd $vds]]
        }
    }
    for {set k 0} {$k <= 10} {incr k} {
        set vdd [expr {0.5 + 0.1 * $k}]
        for {set j 0} {$j <= 18 && 0.05 * $j <= $vdd + 1e-9} {incr j} {
            set v [expr {0.05 * $j}]
            lappend pts [list $v $vdd [cal_drv $p $v $vdd]]
        }
    }
    return $pts
}

namespace eval caltest {
    # the drivers' truth {k vt a w vs vs1}, of the size fitted at tt27, and the pull-downs'
    # {k vt a w vs vs1 kb vtb ab}
    variable drivers {
        pf {0.0125 1.04 1.25 0.045 0.104 0.696}
        p3 {0.0100 1.04 1.26 0.045 0.107 0.677}
        n2 {0.00382 0.88 1.03 0.040 0.166 0.363}
        p2 {2.86e-6 0.90 1.96 0.050 0.020 0.43}
    }
    variable starts {pf {-4.0 0.6 1.5 -3.9 -2.0 -0.7} p3 {-4.0 0.6 1.5 -3.9 -2.0 -0.7}
                     n2 {-6.0 0.5 1.5 -3.9 -2.0 -0.7} p2 {-12.0 0.8 2.0 -3.9 -2.0 -0.7}}
    variable pulldown {1.82e-05 0.778 1.40 0.040 0.0871 0.507 7.37e-06 0.479 1.82}
}

test cal-driver-recover {fit_driver gives back a driver's currents within 1 %, over cal_drive's and cal_sub's grids (XPF and the weak XP2)} -body {
    set out {}
    foreach dev {pf p2} {
        set truth [dict get $caltest::drivers $dev]
        set pts [cal_driver_pts $truth]
        set fitted [cal_driver_params [dict get [usrail::calibrate::fit_driver $dev $pts [dict get $caltest::starts $dev]] x]]
        set pairs {}
        foreach q $pts {
            lassign $q vgs vds i
            lappend pairs [cal_drv $fitted $vgs $vds] $i
        }
        lappend out $dev [expr {[cal_worst $pairs] < 0.01}]
    }
    set out
} -result {pf 1 p2 1}

test cal-driver-points {fit_driver: under 8 points of current (no current, or under 20 mV of drain voltage, left out) fails in one line; 8 fit} -body {
    set truth [dict get $caltest::drivers pf]
    set pts [lmap vds {0.0 0.019 0.02 0.3 0.6 0.9 1.2 1.5 1.8 2.1} {list 3.0 $vds [cal_drv $truth 3.0 $vds]}]
    list [cal_fails {usrail::calibrate::fit_driver pf [lrange $pts 0 8] [dict get $caltest::starts pf]}] \
        [lindex [cal_fails {usrail::calibrate::fit_driver pf $pts [dict get $caltest::starts pf]}] 0]
} -result {{USRAIL {usrail: calibrate: driver pf has 7 points of current, under 8} 1} none}

# XN3 (gate B, drain VG) and the bleed XNB (gate and drain VG) together, parameters
# {k vt a w vs vs1 kb vtb ab}: XN3 a driver (usrail::calibrate::drv), the bleed as
# pulldown_cost writes it, kb (sp(VG - vtb)^ab - sp(-vtb)^ab)
proc cal_pulldown_i {p vb vds vg} {
    lassign $p k vt a w vs vs1 kb vtb ab
    set von $usrail::calibrate::von
    return [expr {[usrail::calibrate::drv $k $vt $a $vs $vs1 $vb $vds $w]
        + $kb * (pow([usrail::calibrate::sp [expr {$vg - $vtb}] $von], $ab) - pow([usrail::calibrate::sp [expr {-$vtb}] $von], $ab))}]
}

# The pull-downs' points {B VDS VG I} as fit_drive gathers them: cal_drive's (B at the
# supply, VG swept) and cal_sub's (B swept near threshold, VG at the supply)
proc cal_pulldown_pts {p} {
    set pts {}
    foreach vdd {0.6 1.2 1.8 2.4 3.0} {
        for {set j 0} {$j <= 20 && 0.15 * $j <= $vdd + 1e-9} {incr j} {
            set v [expr {0.15 * $j}]
            lappend pts [list $vdd $v $v [cal_pulldown_i $p $vdd $v $v]]
        }
    }
    for {set k 0} {$k <= 10} {incr k} {
        set vdd [expr {0.5 + 0.1 * $k}]
        for {set j 0} {$j <= 18 && 0.05 * $j <= $vdd + 1e-9} {incr j} {
            set v [expr {0.05 * $j}]
            lappend pts [list $v $vdd $vdd [cal_pulldown_i $p $v $vdd $vdd]]
        }
    }
    return $pts
}

proc cal_pulldown_fitted {params} {
    return [lmap n {kn3 vtn3 an3 wn3 vsn3 vs1n3 kbl vtbl abl} {dict get $params $n}]
}

test cal-pulldown-recover {fit_pulldown gives back the gate's pull-downs' currents within 1 %} -body {
    set pts [cal_pulldown_pts $caltest::pulldown]
    set fitted [cal_pulldown_fitted [dict get [usrail::calibrate::fit_pulldown $pts] params]]
    set pairs {}
    foreach q $pts {
        lassign $q vb vds vg i
        lappend pairs [cal_pulldown_i $fitted $vb $vds $vg] $i
    }
    expr {[cal_worst $pairs] < 0.01}
} -result 1

# The discharge device's port current at (vg, vd): the model's implicit equation
# i = iv_model(..., i) (the drain behind rwire) solved by bisection. p: iv_model's
# log-parameters {lk vtd al lv0 v1 ll lr ld}.
proc cal_iv_solve {p vg vd} {
    set lo 0.0
    set hi [expr {$vd / exp([lindex $p 7])}]
    for {set n 0} {$n < 100} {incr n} {
        set mid [expr {0.5 * ($lo + $hi)}]
        if {[usrail::calibrate::iv_model {*}$p $vg $vd $mid] > $mid} { set lo $mid } else { set hi $mid }
    }
    return [expr {0.5 * ($lo + $hi)}]
}

test cal-iv-recover {fit_iv on a cal_iv table (drain inner, gate outer), the wiring given, gives back the device's currents within 1 %, solved behind the wiring} -body {
    # kd 0.5, vtd 0.7, alpha 1.2, wd 0.03 (wsoft: 0.01 + e^lw), vdsat0 0.1 (vfloor:
    # 0.01 + e^lv0), vdsat1 0.6, lambda 0.1, rwire 0.3, dibl 0.02
    set rwire 0.3
    set truth [list [expr {log(0.5)}] 0.7 1.2 [expr {log(0.02)}] [expr {log(0.09)}] 0.6 [expr {log(0.1)}] [expr {log($rwire)}] [expr {log(0.02)}]]
    set rows {}
    set grid {}
    for {set g 0} {$g <= 8} {incr g} {
        for {set d 1} {$d <= 30} {incr d} {
            set vg [expr {0.6 + 0.3 * $g}]
            set vd [expr {0.1 * $d}]
            lappend rows [list $vd [cal_iv_solve $truth $vg $vd]]
            lappend grid $vg
        }
    }
    set p [dict get [usrail::calibrate::fit_iv [dict create names {v-sweep i_port} rows $rows] {0.6 3.0 0.3} $rwire] params]
    set fitted [list [expr {log([dict get $p kd])}] [dict get $p vtd] [dict get $p alpha] [expr {log([dict get $p wd] - 0.01)}] \
        [expr {log(max(1e-300, [dict get $p vdsat0] - 0.01))}] [dict get $p vdsat1] [expr {log([dict get $p lambda])}] \
        [expr {log($rwire)}] [expr {log([dict get $p dibl])}]]
    # the points the fit uses: the gate at or under the drain
    set pairs {}
    foreach r $rows vg $grid {
        lassign $r vd i
        if {$vg > $vd + 1e-9} { continue }
        lappend pairs [cal_iv_solve $fitted $vg $vd] $i
    }
    list [expr {[llength $pairs] / 2 == [llength $usrail::calibrate::iv_pts]}] [expr {[cal_worst $pairs] < 0.01}]
} -result {1 1}

test cal-iv-rows {fit_iv: a table whose rows are not a whole number of gate steps fails in one line} -body {
    set rows [lmap d {0.1 0.2 0.3 0.4 0.5 0.6 0.7} {list $d 1e-3}]
    cal_fails {usrail::calibrate::fit_iv [dict create names {v-sweep i_port} rows $rows] {0.6 3.0 0.3} 0.3}
} -result {USRAIL {usrail: calibrate: cal_iv has 7 rows, not 9 gate steps} 1}

# ---- cal_drive and cal_sub: the drivers' columns and inv1's trip --------------------------

# inv1 switches at VX = 0.34 VDD + 0.21 V at the supplies listed ("" elsewhere: it does
# not switch within the sweep there)
proc cal_trip_at {supplies vdd} {
    foreach s $supplies { if {abs($s - $vdd) < 1e-9} { return [expr {0.34 * $vdd + 0.21}] } }
    return ""
}

# inv1's output A at VX: a straight line 0.3 V either side of its trip x, so that
# interpolating between two points of a sweep is exact; with no trip, `stay`
proc cal_inv1 {vdd vx x stay} {
    if {$x eq ""} { return $stay }
    return [expr {min($vdd, max(0.0, $vdd * ($x + 0.3 - $vx) / 0.6))}]
}

# A cal_drive table at the spec's grid (the forced node 0 to 3 V in 0.15 V steps inside,
# the supply 0.6 to 3 V in 0.6 V steps outside), each column as the deck reads it: the
# current into the forced node from its source (-I of a pull-up into VG or B; the
# pull-downs' own; XPF's with XN3 and XNB pulling against it), and inv1's output A as VX
# rises from 0 (high where inv1 does not switch).
proc cal_drive_table {supplies} {
    set d $caltest::drivers
    set rows {}
    foreach vdd {0.6 1.2 1.8 2.4 3.0} {
        for {set j 0} {$j <= 20} {incr j} {
            set v [expr {0.15 * $j}]
            set dn [cal_pulldown_i $caltest::pulldown $vdd $v $v]
            set up [expr {$vdd - $v}]
            set a [cal_inv1 $vdd $v [cal_trip_at $supplies $vdd] $vdd]
            lappend rows [list $v [expr {$dn - [cal_drv [dict get $d pf] $vdd $up]}] [expr {-[cal_drv [dict get $d p3] $vdd $up]}] \
                $dn [cal_drv [dict get $d n2] $vdd $v] [expr {-[cal_drv [dict get $d p2] $vdd $up]}] $a]
        }
    }
    return [dict create names {v-sweep i_pf i_p3 i_dn i_n2 i_p2 v_a} rows $rows]
}

# A cal_sub table at the spec's grid (the lag vs 0 to 0.9 V in 0.05 V steps inside, the
# supply 0.5 to 1.5 V in 0.1 V steps outside): XPF's and XP3's current out of VG with
# their gate vs below the rail, XP2's into B at vs, the pull-downs' with B at vs and VG
# at the rail, and inv1's output A as VX = VDD - vs falls (low where inv1 does not switch).
proc cal_sub_table {supplies} {
    set d $caltest::drivers
    set rows {}
    for {set k 0} {$k <= 10} {incr k} {
        set vdd [expr {0.5 + 0.1 * $k}]
        for {set j 0} {$j <= 18} {incr j} {
            set v [expr {0.05 * $j}]
            lappend rows [list $v [cal_drv [dict get $d pf] $v $vdd] [cal_drv [dict get $d p3] $v $vdd] \
                [cal_drv [dict get $d p2] $vdd [expr {$vdd - $v}]] [cal_pulldown_i $caltest::pulldown $v $vdd $vdd] \
                [cal_inv1 $vdd [expr {$vdd - $v}] [cal_trip_at $supplies $vdd] 0.0]]
        }
    }
    return [dict create names {v-sweep i_pf i_p3 i_p2 i_n3 v_a} rows $rows]
}

# every supply of both sweeps
set ::cal_all_supplies {0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.8 2.4 3.0}

proc cal_fit_drive {supplies {sub ""}} {
    if {$sub eq ""} { set sub [cal_sub_table $supplies] }
    return [usrail::calibrate::fit_drive [cal_drive_table $supplies] {0.6 3.0 0.6} $sub {0.5 1.5 0.1}]
}

# fit_drive with its fits replaced by ones that record the points they are handed
# (::cal_handed: {DEVICE POINTS ...}, dn the pull-downs') and return their start: what
# fit_drive makes of the tables, apart from how well Nelder-Mead then does.
proc cal_fit_drive_handed {supplies {sub ""}} {
    set ::cal_handed {}
    rename ::usrail::calibrate::fit_driver ::cal_real_fit_driver
    rename ::usrail::calibrate::fit_pulldown ::cal_real_fit_pulldown
    proc ::usrail::calibrate::fit_driver {dev pts start} {
        dict set ::cal_handed $dev $pts
        return [dict create x $start err 0.0]
    }
    proc ::usrail::calibrate::fit_pulldown {pts} {
        dict set ::cal_handed dn $pts
        return [dict create params {} err 0.0]
    }
    try {
        return [cal_fit_drive $supplies $sub]
    } finally {
        rename ::usrail::calibrate::fit_driver {}
        rename ::usrail::calibrate::fit_pulldown {}
        rename ::cal_real_fit_driver ::usrail::calibrate::fit_driver
        rename ::cal_real_fit_pulldown ::usrail::calibrate::fit_pulldown
    }
}

# Whether the points handed are the points wanted, in the same order: voltages within
# 1 nV, currents within a millionth, with a floor a billionth of the largest (XPF's
# current is what is left of the pull-downs' taken back out of its column) ("same"),
# else how far apart.
proc cal_points_apart {handed wanted} {
    if {[llength $handed] != [llength $wanted]} { return "[llength $handed] points, not [llength $wanted]" }
    set top 0.0
    foreach t $wanted { set top [expr {max($top, abs([lindex $t end]))}] }
    set dv 0.0
    set di 0.0
    foreach h $handed t $wanted {
        foreach x [lrange $h 0 end-1] y [lrange $t 0 end-1] { set dv [expr {max($dv, abs($x - $y))}] }
        set x [lindex $h end]
        set y [lindex $t end]
        set di [expr {max($di, abs($x - $y) / (abs($y) + 1e-9 * $top))}]
    }
    return [expr {$dv < 1e-9 && $di < 1e-6 ? "same" : "apart by [format %.3g $dv] V, [format %.3g $di] of the current"}]
}

test cal-drive-points {fit_drive hands each driver its own columns, with their signs, and the pull-downs theirs: cal_drive's points with the forced node between the rails, then cal_sub's} -body {
    cal_fit_drive_handed $::cal_all_supplies
    set out {}
    foreach dev {pf p3 n2 p2} {
        set truth [dict get $caltest::drivers $dev]
        set want {}
        # cal_drive's: Vgs the supply; Vds the supply less v (pull-ups), v (XN2's drain)
        foreach vdd {0.6 1.2 1.8 2.4 3.0} {
            for {set j 0} {$j <= 20 && 0.15 * $j <= $vdd + 1e-9} {incr j} {
                set v [expr {0.15 * $j}]
                set vds [expr {$dev eq "n2" ? $v : $vdd - $v}]
                lappend want [list $vdd $vds [cal_drv $truth $vdd $vds]]
            }
        }
        # cal_sub's: XPF and XP3 with their gate vs below the rail (Vgs vs, Vds the
        # supply), XP2 at full drive (Vgs the supply, Vds the supply less vs); not XN2
        for {set k 0} {$k <= 10 && $dev ne "n2"} {incr k} {
            set vdd [expr {0.5 + 0.1 * $k}]
            for {set j 0} {$j <= 18 && 0.05 * $j <= $vdd + 1e-9} {incr j} {
                set v [expr {0.05 * $j}]
                lappend want [expr {$dev eq "p2" ? [list $vdd [expr {$vdd - $v}] [cal_drv $truth $vdd [expr {$vdd - $v}]]]
                    : [list $v $vdd [cal_drv $truth $v $vdd]]}]
            }
        }
        lappend out $dev [cal_points_apart [dict get $::cal_handed $dev] $want]
    }
    lappend out dn [cal_points_apart [dict get $::cal_handed dn] [cal_pulldown_pts $caltest::pulldown]]
} -result {pf same p3 same n2 same p2 same dn same}

test cal-drive-trip {fit_drive: inv1's switching point at each supply up to trip_vmax (1.5 V), from cal_drive's rising VX and cal_sub's falling one, gives vtrip (slope) and vtrip0 (offset) of the line through them} -body {
    set p [dict get [cal_fit_drive_handed $::cal_all_supplies] params]
    list [format %.9f [dict get $p vtrip]] [format %.9f [dict get $p vtrip0]] [dict get $p vsw]
} -result {0.340000000 0.210000000 0.1}

test cal-drive-trip-two {fit_drive: inv1 switching at exactly two supplies up to trip_vmax (one of them at it, 1.5 V) fits the line through those two} -body {
    lmap supplies {{0.6 1.2} {1.2 1.5} {0.5 3.0 0.9}} {
        set p [dict get [cal_fit_drive_handed $supplies] params]
        list [format %.9f [dict get $p vtrip]] [format %.9f [dict get $p vtrip0]]
    }
} -result {{0.340000000 0.210000000} {0.340000000 0.210000000} {0.340000000 0.210000000}}

# 1.2 V is a supply of both sweeps (cal_drive_vdd's 0.6 + 0.6 and cal_sub_vdd's 0.5 + 7 x
# 0.1 = 1.2000000000000002): inv1 switching there is one supply level, seen twice
test cal-drive-trip-one {fit_drive: inv1 switching at one supply up to trip_vmax (1.2 V, in both sweeps; the other at 1.8 V, past trip_vmax), or at one past it, or at none, fails in one line} -body {
    set out {}
    foreach supplies {{1.2 1.8} {3.0} {}} {
        lassign [cal_fails {cal_fit_drive_handed $supplies}] ec msg one
        lappend out $ec [regexp {^usrail: calibrate: inv1 switched at ([0-9]+) supply levels up to 1.5 V, not at least 2$} $msg -> n] \
            [expr {[info exists n] ? $n : ""}] $one
        unset -nocomplain n
    }
    set out
} -result {USRAIL 1 1 1 USRAIL 1 0 1 USRAIL 1 0 1}

test cal-drive-recover {fit_drive on exact synthetic cal_drive and cal_sub tables gives back every driver's and the pull-downs' currents within 1 %} -body {
    set p [dict get [cal_fit_drive $::cal_all_supplies] params]
    set out {}
    foreach dev {pf p3 n2 p2} {
        set fitted [lmap n {k vt a w vs vs1} {dict get $p $n$dev}]
        set pairs {}
        foreach q [cal_driver_pts [dict get $caltest::drivers $dev]] {
            lassign $q vgs vds i
            lappend pairs [cal_drv $fitted $vgs $vds] $i
        }
        lappend out $dev [expr {[cal_worst $pairs] < 0.01}]
    }
    set pairs {}
    foreach q [cal_pulldown_pts $caltest::pulldown] {
        lassign $q vb vds vg i
        lappend pairs [cal_pulldown_i [cal_pulldown_fitted $p] $vb $vds $vg] $i
    }
    lappend out dn [expr {[cal_worst $pairs] < 0.01}]
} -result {pf 1 p3 1 n2 1 p2 1 dn 1}

test cal-drive-rows {fit_drive: a cal_drive or cal_sub table whose rows are not a whole number of supply steps, or a cal_sub without a column, fails in one line} -body {
    set t [cal_drive_table $::cal_all_supplies]
    dict set t rows [lrange [dict get $t rows] 0 end-1]
    set sub [cal_sub_table $::cal_all_supplies]
    set short [dict replace $sub rows [lrange [dict get $sub rows] 0 end-1]]
    set nocol [dict create names {v-sweep i_pf i_p3 i_p2 v_a} rows [lmap r [dict get $sub rows] {lreplace $r 4 4}]]
    list [cal_fails {usrail::calibrate::fit_drive $t {0.6 3.0 0.6} $sub {0.5 1.5 0.1}}] \
        [cal_fails {cal_fit_drive_handed $::cal_all_supplies $short}] [cal_fails {cal_fit_drive_handed $::cal_all_supplies $nocol}]
} -result {{USRAIL {usrail: calibrate: cal_drive has 104 rows, not 5 supply steps} 1} {USRAIL {usrail: calibrate: cal_sub has 208 rows, not 11 blocks of one} 1} {USRAIL {usrail: calibrate: cal_sub has no column i_n3} 1}}

# ---- Nelder-Mead's bound ----------------------------------------------------------------------

proc cal_bowl {x y} { return [expr {($x - 1.5) ** 2 + 10.0 * ($y + 0.5) ** 2}] }
# a cost that never settles: every evaluation draws anew
proc cal_noise {x} { return [expr {1.0 + rand()}] }
proc cal_down {x} { return [expr {-$x}] }
proc cal_fade {x} { return [expr {exp(-$x)}] }

test cal-minimise-bowl {minimise finds a bowl's bottom in its first start} -body {
    set r [usrail::calibrate::minimise bowl cal_bowl {0.0 0.0} {0.5 0.5}]
    lassign [dict get $r x] x y
    list [expr {abs($x - 1.5) < 1e-3}] [expr {abs($y + 0.5) < 1e-3}] [dict get $r starts]
} -result {1 1 1}

test cal-minimise-bound {minimise: a cost that never settles within nm_starts starts of nm_iter iterations fails in one line, with no result} -body {
    cal_fails {usrail::calibrate::minimise "the noise" cal_noise {0.0} {1.0}}
} -result {USRAIL {usrail: calibrate: the fit of the noise did not converge in 8 starts of 3000 iterations} 1}

test cal-minimise-runaway {minimise: a cost that keeps decreasing (-x) fails with the fit's one-line reason, never Tcl's arithmetic error} -body {
    lassign [cal_fails {usrail::calibrate::minimise "the runaway" cal_down {0.0} {1.0}}] ec msg one
    list $ec [string match "usrail: calibrate: the fit of the runaway *" $msg] $one
} -result {USRAIL 1 1}

test cal-minimise-vanishing {minimise: a cost that decreases towards 0 without a minimum (exp(-x)) has no result: it fails in one line} -body {
    lassign [cal_fails {usrail::calibrate::minimise "the fade" cal_fade {0.0} {1.0}}] ec msg one
    list $ec [string match "usrail: calibrate: the fit of the fade *" $msg] $one
} -result {USRAIL 1 1}

# ---- crossings, interpolation, lines ---------------------------------------------------------

test cal-crossing {crossing: the first rising or falling crossing after t_from, interpolated; none: ""} -body {
    set ts {0.0 1.0 2.0 3.0 4.0 5.0}
    set ys {0.0 1.0 0.2 0.0 0.8 1.2}
    list [usrail::calibrate::crossing $ts $ys 0.6 rise 0.0] [usrail::calibrate::crossing $ts $ys 0.6 fall 0.0] \
        [usrail::calibrate::crossing $ts $ys 0.6 rise 2.0] [usrail::calibrate::crossing $ts $ys 0.6 fall 3.0] \
        [usrail::calibrate::crossing $ts $ys 1.5 rise 0.0] [usrail::calibrate::crossing $ts $ys -0.1 fall 0.0]
} -result {0.6 1.5 3.75 {} {} {}}

test cal-crossing-before {crossing: a crossing before t_from is not one after it (the segment holding t_from counts only from t_from on)} -body {
    # VG rises through 0.6 at t = 0.5, before t_from = 0.9, and stays up
    usrail::calibrate::crossing {0.0 1.0 2.0} {0.0 1.2 1.2} 0.6 rise 0.9
} -result {}

test cal-interp {interp_at: on a point, between points (rising or falling x), at either end} -body {
    set xs {0.0 0.5 1.0 1.5}
    set ys {0.0 1.0 4.0 9.0}
    list [usrail::calibrate::interp_at $xs $ys 0.5] [usrail::calibrate::interp_at $xs $ys 0.75] \
        [usrail::calibrate::interp_at [lreverse $xs] [lreverse $ys] 0.75] \
        [usrail::calibrate::interp_at $xs $ys 0.0] [usrail::calibrate::interp_at $xs $ys 1.5]
} -result {1.0 2.5 2.5 0.0 9.0}

test cal-interp-outside {interp_at: a point just outside the sweep, either side, fails in one line} -body {
    set xs {0.0 0.5 1.0 1.5}
    set ys {0.0 1.0 4.0 9.0}
    lmap x {1.5000001 -0.0000001} { cal_fails {usrail::calibrate::interp_at $xs $ys $x} }
} -result {{USRAIL {usrail: calibrate: 1.5000001 is outside the sweep} 1} {USRAIL {usrail: calibrate: -0.0000001 is outside the sweep} 1}}

test cal-integer-inputs {crossing and interp_at on integer inputs (a sweep or level written without a point) interpolate as reals} -body {
    list [usrail::calibrate::crossing {0 1 2} {0 2 2} 1 rise 0] [usrail::calibrate::interp_at {0 2} {0 1} 1]
} -result {0.5 0.5}

test cal-linear-fit {linear_fit: exact on a line} -body {
    lassign [usrail::calibrate::linear_fit {0.6 1.2 1.8 2.4 3.0} [lmap x {0.6 1.2 1.8 2.4 3.0} {expr {0.34 * $x + 0.21}}]] a b
    list [format %.12f $a] [format %.12f $b]
} -result {0.210000000000 0.340000000000}

test cal-linear-fit-one-x {linear_fit: a single x value fails in one line, whether its sums cancel exactly (1.0) or to a rounding (1.2)} -body {
    lmap x {1.0 1.2} { cal_fails {usrail::calibrate::linear_fit [list $x $x $x] {0.1 0.2 0.3}} }
} -result {{USRAIL {usrail: calibrate: a linear fit over one x value} 1} {USRAIL {usrail: calibrate: a linear fit over one x value} 1}}

# ---- the rail's C-V: c0 + cj (1 + V/pj)^-mj --------------------------------------------------

proc cal_cv_pts {c0 cj pj mj} {
    set pts {}
    for {set k 1} {$k <= 58} {incr k} {
        set v [expr {0.05 * $k}]
        lappend pts [list $v [expr {$c0 + $cj * pow(1.0 + $v / $pj, -$mj)}]]
    }
    return $pts
}

test cal-ls2-recover {ls2 gives back c0 and cj of its own form at the right pj and mj (the rail C-V as fitted at tt27)} -body {
    set f [usrail::calibrate::ls2 [cal_cv_pts 3.0e-13 1.64e-12 1.2 0.4] 1.2 0.4]
    list [expr {[cal_rel [dict get $f c0] 3.0e-13] < 1e-9}] [expr {[cal_rel [dict get $f cj] 1.64e-12] < 1e-9}] \
        [expr {[dict get $f sse] < 1e-40}]
} -result {1 1 1}

test cal-ls2-never-negative {ls2 never returns a negative c0 or cj: data wanting c0 < 0, cj < 0, or every point negative} -body {
    set out {}
    foreach {c0 cj} {-2e-13 1.6e-12  8e-13 -3e-13  -1e-12 0.0} {
        set f [usrail::calibrate::ls2 [cal_cv_pts $c0 $cj 0.8 0.4] 0.8 0.4]
        lappend out [expr {[dict get $f c0] >= 0 && [dict get $f cj] >= 0}]
    }
    set out
} -result {1 1 1}

# ---- across corners: tcleak ----------------------------------------------------------------

# fits as fit_all gathers them, for a cell with no committed parameter file (so that only
# the corners given pair with each other): {CORNER ILEAK ...}
proc cal_fits {pairs} {
    set corners {}
    foreach {c il} $pairs { dict set corners $c [dict create params [dict create ileak $il] quality {}] }
    return [dict create caltest_nocell $corners]
}

proc cal_tc {fits} {
    set spec [usrail::spec::load [case calibrate temps.spec]]
    set out {}
    dict for {c f} [dict get [usrail::calibrate::temperature_pass $spec $fits] caltest_nocell] {
        lappend out $c [format %.9g [dict get $f params tcleak]] [dict get $f tc_from]
    }
    return $out
}

test cal-tc-pair {temperature_pass: two temperatures of one section give tcleak = ln(I_other / I_own) / (T_other - T_own), the same both ways, in either order} -body {
    set want [format %.9g [expr {log(10.0) / 58.0}]]
    set a [cal_tc [cal_fits {tt27 1e-10 tt85 1e-9}]]
    set b [cal_tc [cal_fits {tt85 1e-9 tt27 1e-10}]]
    list [expr {$a eq [list tt27 $want tt85 tt85 $want tt27]}] [expr {$b eq [list tt85 $want tt27 tt27 $want tt85]}]
} -result {1 1}

test cal-tc-sign {temperature_pass: the colder corner leaking more gives a negative tcleak: the sign follows which is hotter} -body {
    cal_tc [cal_fits {tt27 1e-9 tt85 1e-10}]
} -result [list tt27 [format %.9g [expr {-log(10.0) / 58.0}]] tt85 tt85 [format %.9g [expr {-log(10.0) / 58.0}]] tt27]

test cal-tc-nearest {temperature_pass: the nearest other temperature of the section is taken; another section, or other R/C and wiring, never} -body {
    cal_tc [cal_fits {ttm40 1e-12 tt27 1e-10 tt85 1e-9 ss85 5e-9 hh85 2e-9}]
} -result [list ttm40 [format %.9g [expr {log(100.0) / 67.0}]] tt27 tt27 [format %.9g [expr {log(10.0) / 58.0}]] tt85 \
    tt85 [format %.9g [expr {log(10.0) / 58.0}]] tt27 ss85 0 {none: no other temperature of this FET section calibrated} \
    hh85 0 {none: no other temperature of this FET section calibrated}]

test cal-tc-alone {temperature_pass: a lone corner (nothing else calibrated, no committed file) gets 0 and says so} -body {
    cal_tc [cal_fits {tt27 1e-10}]
} -result {tt27 0 {none: no other temperature of this FET section calibrated}}
