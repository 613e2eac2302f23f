# The planted-fault catchers: each counts a fault only when its own check breaks, for
# the reason the cell names, and reads "not caught" when the fault lands just inside
# the limit, elsewhere, or on something else.

usrail::kit::paths

proc fault_dir {name} {
    set d [file join [tcltest::temporaryDirectory] faults $name]
    return [usrail::fresh_dir $d]
}

# ---- DRC: a real Magic run on two metal1 bars 0.10 um apart (met1.2 wants 0.14), and
# the same bars at exactly 0.14 um (just inside: no error).
proc drc_case {cell} {
    return [usrail::magic::drc $cell [case magic layouts] [fault_dir drc_$cell]]
}
set ::gap_mark {1.0 0.5 1.1 1.5}

test faults-drc-1 {a met1.2 error at the planted gap is caught, naming the rule} -body {
    set v [usrail::faults::drc_verdict [drc_case m1gap010] $::gap_mark met1.2]
    list [dict get $v caught] [string match {*(met1.2)*} [dict get $v line]]
} -result {1 1}

test faults-drc-2 {bars at the rule's 0.14 um: just inside, not caught} -body {
    set v [usrail::faults::drc_verdict [drc_case m1gap014] $::gap_mark met1.2]
    list [dict get $v caught] [dict get $v line]
} -result {0 {DRC found no error}}

test faults-drc-3 {the error is elsewhere than the planted place: not caught} -body {
    set v [usrail::faults::drc_verdict [drc_case m1gap010] {5 5 6 6} met1.2]
    list [dict get $v caught] [string match {*none at the planted place*} [dict get $v line]]
} -result {0 1}

test faults-drc-4 {errors that do not name the cut rule: not caught} -body {
    set v [usrail::faults::drc_verdict [drc_case m1gap010] $::gap_mark met2.1]
    list [dict get $v caught] [string match {*none names met2.1*} [dict get $v line]]
} -result {0 1}

test faults-drc-5 {a layout that marked no place: not caught} -body {
    dict get [usrail::faults::drc_verdict [drc_case m1gap010] {} met1.2] caught
} -result 0

test faults-drc-6 {the rclamp spacing fault's DRC output: caught only at its place} -body {
    set d [usrail::magic::parse_drc [case_text magic drc_errors.out]]
    list [dict get [usrail::faults::drc_verdict $d {11.175 4.0 11.555 5.0} met1.2] caught] \
         [dict get [usrail::faults::drc_verdict $d {20 20 21 21} met1.2] caught]
} -result {1 0}

test faults-drc-style {DRC asked for an unknown style runs in Magic's old one: refused} -body {
    catch {usrail::magic::drc m1gap010 [case magic layouts] [fault_dir drc_bogus] drc(bogus)} msg
    set msg
} -result {usrail: DRC ran in style drc(fast), not drc(full) (Magic keeps the old style when asked for an unknown one)}

# ---- LVS: real netgen runs of small layout-side netlists against one schematic, with
# the discharge device XMD in fingers as Magic extracts them.
proc lvs_case {name} {
    set v [usrail::netgen::lvs rclamp [case netgen lvs layout_$name.spice] \
        [case netgen lvs schematic.spice] [fault_dir lvs_$name]]
    return [usrail::faults::lvs_verdict $v XMD]
}

test faults-lvs-1 {a tenth of XMD's fingers gone: a property error on XMD, caught} -body {
    set v [lvs_case tenth]
    list [dict get $v caught] [dict get $v line]
} -result {1 {LVS property error on XMD: sky130_fd_pr__nfet_01v8:MD: w 90.0/100.0}}

test faults-lvs-2 {XMD 0.5 % narrow, inside netgen's 1 % tolerance: not caught} -body {
    set v [lvs_case inside]
    list [dict get $v caught] [dict get $v line]
} -result {0 {LVS found no property error}}

test faults-lvs-3 {a property error on another device: not caught} -body {
    set v [lvs_case other]
    list [dict get $v caught] [string match {*other devices: *N3*} [dict get $v line]]
} -result {0 1}

test faults-lvs-4 {a wiring mismatch is not a width fault: not caught} -body {
    set v [lvs_case rewired]
    list [dict get $v caught] [string match {LVS topology does not match*} [dict get $v line]]
} -result {0 1}

test faults-lvs-5 {the same good layout matches: no fault to catch} -body {
    dict get [lvs_case good] caught
} -result 0

# ---- catchers and the cell's fault list
test faults-catchers-1 {every fault of every clamp variant names a check or a row of its own that can catch it} -body {
    lmap cell {rclamp_mim rclamp_mos rclamp_mom} {
        usrail::faults::check_catchers [usrail::spec::load] [usrail::cell::load $cell]
    }
} -result {{} {} {}}

test faults-catchers-2 {a fault caught by an unknown row, or by a row that has no limit or is not the MOM's, is refused, one line} -body {
    set spec [usrail::spec::load]
    lmap {cell row} {rclamp_mim no_such_row rclamp_mom mom_c_vx rclamp_mim area_total rclamp_mim mom_c_design_err} {
        catch {usrail::faults::check_catchers $spec [dict create name $cell faults [list f1 [list catcher $row expect {}]]]} msg
        set msg
    }
} -result {{usrail: cell rclamp_mim: fault f1 names catcher 'no_such_row', neither drc, lvs, guardring nor a simulated row of rclamp_mim nor a limited row of its MOM} {usrail: cell rclamp_mom: fault f1 names catcher 'mom_c_vx', neither drc, lvs, guardring nor a simulated row of rclamp_mom nor a limited row of its MOM} {usrail: cell rclamp_mim: fault f1 names catcher 'area_total', neither drc, lvs, guardring nor a simulated row of rclamp_mim nor a limited row of its MOM} {usrail: cell rclamp_mim: fault f1 names catcher 'mom_c_design_err', neither drc, lvs, guardring nor a simulated row of rclamp_mim nor a limited row of its MOM}}

test faults-catchers-3 {the brief's faults: w10 by the peak rail voltage, capopen by the on-time, for each detector; the MOM's floating finger set by its capacitance gate} -body {
    set out {}
    foreach cell {rclamp_mim rclamp_mos rclamp_mom} {
        set f [dict get [usrail::cell::load $cell] faults]
        lappend out [list [dict get $f w10 catcher] [dict get $f capopen catcher] [dict get $f spacing expect] [dict get $f width expect]]
    }
    list {*}$out [usrail::faults::catcher_kind [usrail::spec::load] rclamp_mom [dict get [usrail::cell::load rclamp_mom] faults mom_float catcher]]
} -result {{rail_peak_v on_time_ss met1.2 XMD} {rail_peak_v on_time_ss met1.2 XMD} {rail_peak_v on_time_ss met1.2 XMD} momcap}

# ---- simulated rows: outputs of the fault runs (tests/cases/faults/README), judged as
# the faults step judges each run at a row's corners.
proc sim_verdict {row args} {
    set spec [usrail::spec::load]
    set measure [dict get $spec rows rclamp_mim $row measure]
    set runs {}
    foreach {corner file code} $args {
        lappend runs [usrail::faults::run_figure $corner [case_text faults $file] $measure $code]
    }
    return [usrail::faults::sim_verdict $row [dict get $spec rows rclamp_mim $row] $runs]
}

test faults-sim-1 {w10: a peak cut by the 3.9 V guard is at least 3.9 V, past 3.6 V: caught} -body {
    dict get [sim_verdict rail_peak_v ss85 esd_w10_guard.out 0] line
} -result {rail_peak_v breaks <=3.6 V at 1 of 1 corners, worst at least 3.904 V at ss85 (runaway guard)}

test faults-sim-2 {a peak of 3.601 V, just past: caught; 3.599 V, just inside: not caught} -body {
    list [dict get [sim_verdict rail_peak_v ss85 esd_peak_3p601.out 0] caught] \
         [dict get [sim_verdict rail_peak_v ss85 esd_peak_3p599.out 0] line]
} -result {1 {rail_peak_v within its limit <=3.6 V at every corner: worst 3.599 V at ss85}}

test faults-sim-3 {capopen: an on-time of 0 after a recovered operating point is caught} -body {
    dict get [sim_verdict on_time_ss ss85 on_time_capopen.out 0] line
} -result {on_time_ss breaks >=300 ns at 1 of 1 corners, worst 0 ns at ss85}

test faults-sim-4 {an on-time of 299.5 ns, just past: caught; 300.5 ns, just inside: not caught} -body {
    list [dict get [sim_verdict on_time_ss ss85 on_time_299p5.out 0] caught] \
         [dict get [sim_verdict on_time_ss ss85 on_time_300p5.out 0] caught]
} -result {1 0}

test faults-sim-5 {a failed analysis at one corner: not caught, though another corner fails the row} -body {
    set v [sim_verdict on_time_ss ss27 on_time_capopen.out 0 ss85 ../ngspice/op_failed.out 1]
    list [dict get $v caught] [dict get $v line]
} -result {0 {on_time_ss at ss85 did not run through: Error: The operating point could not be simulated successfully.}}

test faults-sim-6 {a crash, a failed .meas, a non-zero exit: not caught, and says why} -body {
    list [dict get [sim_verdict on_time_ss ss85 ../ngspice/unknown_subckt.out 0] line] \
         [dict get [sim_verdict on_time_ss ss85 ../ngspice/leakage_meas_failed.out 0] caught] \
         [dict get [sim_verdict on_time_ss ss85 on_time_capopen.out 1] line]
} -result {{on_time_ss at ss85 did not run through: Error: unknown subckt: x1 a 0 nosuchcell} 0 {on_time_ss at ss85 did not run through: ngspice exit code 1}}

test faults-sim-7 {a guard-cut figure cannot show a >= limit broken} -body {
    set spec [usrail::spec::load]
    set run [dict create corner ss85 value 1e-7 note "stopped by runaway guard: lower bound" problems {}]
    dict get [usrail::faults::sim_verdict on_time_ss [dict get $spec rows rclamp_mim on_time_ss] [list $run]] caught
} -result 0

test faults-sim-8 {no run at all: not caught} -body {
    set spec [usrail::spec::load]
    dict get [usrail::faults::sim_verdict on_time_ss [dict get $spec rows rclamp_mim on_time_ss] {}] line
} -result {on_time_ss: no run}

test faults-sim-9 {a transient interrupted without its guard firing: not caught} -body {
    dict get [sim_verdict rail_peak_v ss85 esd_interrupted.out 0] line
} -result {rail_peak_v at ss85 did not run through: tran simulation interrupted}
