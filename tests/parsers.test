# Result parsers on committed outputs of real runs, failing cases included.

test ngspice-1 {a leakage run gives its figure} -body {
    set r [usrail::ngspice::parse [case_text ngspice leakage_ok.out] leak_standby]
    list [dict get $r problems] [expr {[dict get $r figures leak_standby] > 0}] [dict get $r note]
} -result {{} 1 {}}

test ngspice-2 {a run stopped by its runaway guard gives a lower bound, marked} -body {
    set r [usrail::ngspice::parse [case_text ngspice esd_stopped.out] rail_peak_v]
    list [dict get $r problems] [expr {[dict get $r figures rail_peak_v] >= 4.5}] [dict get $r note]
} -result {{} 1 {stopped by runaway guard: lower bound}}

test ngspice-3 {a failed .meas is a problem and its figure is missing} -body {
    set r [usrail::ngspice::parse [case_text ngspice leakage_meas_failed.out] leak_standby]
    list [llength [dict get $r problems]] [dict exists $r figures leak_standby] \
        [string match *failed* [dict get $r problems]] [string match {*figure leak_standby missing*} [dict get $r problems]]
} -result {3 0 1 1}

test ngspice-4 {an unknown subcircuit is a crash} -body {
    set r [usrail::ngspice::parse [case_text ngspice unknown_subckt.out] leak_standby]
    string match {*unknown subckt*} [dict get $r problems]
} -result 1

test ngspice-5 {a figure the bench does not feed is ignored; the fed one still missing} -body {
    set r [usrail::ngspice::parse [case_text ngspice on_time_ok.out] rail_peak_v]
    list [dict get $r figures] [dict get $r problems]
} -result {{} {{figure rail_peak_v missing}}}

test ngspice-6 {on-time figure read with its from/to trailer} -body {
    set r [usrail::ngspice::parse [case_text ngspice on_time_ok.out] on_time_ss]
    expr {[dict get $r figures on_time_ss] > 1e-7 && [dict get $r figures on_time_ss] < 2e-6}
} -result 1

test ngspice-measures-1 {every rclamp row takes a measurement its bench makes} -body {
    set spec [usrail::spec::load]
    set bad {}
    dict for {id row} [usrail::spec::rows_of_cell $spec rclamp_mim] {
        if {![usrail::spec::is_sim_row $row]} { continue }
        set have [usrail::ngspice::measures [usrail::ngspice::bench_file rclamp_mim [dict get $row bench]]]
        if {[dict get $row measure] ni $have} { lappend bad $id }
    }
    set bad
} -result {}

# The capopen fault's on-time run (real output, node table cut): every operating-point
# method fails on the floating MIM plate, ngspice's transient operating point then
# succeeds and the analysis gives its figure.
test ngspice-gmin-1 {stepping warnings the run recovered from are not problems; the figure stands} -body {
    set r [usrail::ngspice::parse [case_text ngspice gmin_recovered.out] t_on]
    list [dict get $r problems] [dict get $r figures] [dict get $r note]
} -result {{} {t_on 0.00000e+00} {operating point found by ngspice's transient operating point after 3 stepping warning(s)}}

# The same run with the transient operating point deselected (optran step 0): the
# analysis fails, and says so.
test ngspice-gmin-2 {a failed operating point is a problem, and its figure is missing} -body {
    set r [usrail::ngspice::parse [case_text ngspice op_failed.out] t_on]
    set p [dict get $r problems]
    list [expr {"Error: The operating point could not be simulated successfully." in $p}] \
         [expr {"tran simulation(s) aborted" in $p}] [expr {"figure t_on missing" in $p}] \
         [lsearch -all -inline -regexp $p {stepping failed}] [dict get $r note]
} -result {1 1 1 {} {}}

test ngspice-gmin-3 {each stepping warning is recovered, never a problem by itself} -body {
    lmap line {{Warning: Dynamic gmin stepping failed} {Warning: True gmin stepping failed}
        {Warning: source stepping failed} {Warning: gmin step failed} {Warning: Last gmin step failed}
        {Warning: spice3 gmin stepping failed} {tran simulation(s) aborted} { meas tran t_on integ x failed!}
        {    Simulation interrupted due to error!}} {
        list [usrail::ngspice::is_recovered $line] [usrail::ngspice::is_problem $line]
    }
} -result {{1 0} {1 0} {1 0} {1 0} {1 0} {1 0} {0 1} {0 1} {0 1}}

# The behavioural view's leakage run (real output) with a parameter of its .model card
# misspelt (cdett for cdet): ngspice warns, runs on the parameter's default and gives its
# figure.
test ngspice-unrecognized-1 {an unrecognized model parameter is a problem of the run, though the figure came out} -body {
    set r [usrail::ngspice::parse [case_text ngspice beh_unrecognized.out] i_supply]
    list [dict get $r problems] [dict exists $r figures i_supply] \
        [usrail::ngspice::is_problem {unrecognized parameter (cdett) - ignored}] \
        [usrail::ngspice::is_problem {Warning: singular matrix:  check node xdut.vg}]
} -result {{{unrecognized parameter (cdett) - ignored}} 1 1 0}

test ngspice-unrecognized-2 {in a Monte Carlo run's head too} -body {
    set out "unrecognized parameter (xyz) - ignored\nusrail_run = 1\ni_supply = 1e-9\n"
    dict get [usrail::ngspice::parse_mc $out i_supply 1] problems
} -result {{unrecognized parameter (xyz) - ignored}}

test ngspice-render-1 {a bench template is fed the spec's conditions, a row's override wins} -body {
    set spec [usrail::spec::load]
    set c [usrail::spec::row_conditions $spec [dict get $spec rows rclamp_mim rail_peak_v_10pf]]
    set t [usrail::ngspice::render rclamp_mim bench_esd_pulse $c]
    list [regexp -line {^Crail vdd 0 10p$} $t] [regexp {@} $t] \
        [regexp -line {^Besd .*time < 10n.*1\*time/10n.*exp\(-\(time-10n\)/150n\)} $t] \
        [regexp -line {^stop when v\(vdd\) > 3.9$} $t]
} -result {1 0 1 1}

test ngspice-render-2 {a condition the spec does not give is a one-line error naming it} -body {
    catch {usrail::ngspice::render rclamp_mim bench_esd_pulse {vdd 1.2}} msg
    string match {usrail: bench */bench_esd_pulse.spice: no condition for @*@ in the spec} $msg
} -result 1

test ngspice-mc-1 {Monte Carlo: the control body runs in a seeded repeat loop, one mark per run} -body {
    set t [usrail::ngspice::mc_wrap "* b\nX a b c\n.control\nop\nprint i_supply\n.endc\n.end\n" 40 7]
    list [regexp {setseed 7\nreset\n} $t] [regexp {repeat 40\n} $t] [regexp {echo usrail_run = \$&usrail_run\nop\nprint i_supply\nreset\nend\n\.endc} $t]
} -result {1 1 1}

test ngspice-mc-2 {a Monte Carlo output gives one figure per run, and the runs differ} -body {
    set r [usrail::ngspice::parse_mc [case_text ngspice mc_leakage_40runs.out] i_supply 40]
    set v [lmap run [dict get $r runs] {dict get $run i_supply}]
    list [dict get $r problems] [llength $v] [llength [lsort -unique $v]]
} -result {{} 40 40}

test ngspice-mc-3 {a Monte Carlo run cut short is a problem: fewer runs than asked} -body {
    set r [usrail::ngspice::parse_mc [case_text ngspice mc_leakage_cut.out] i_supply 3]
    dict get $r problems
} -result {{2 of 3 Monte Carlo runs came out}}

test ngspice-mc-4 {asking for more runs than the output holds fails too} -body {
    dict get [usrail::ngspice::parse_mc [case_text ngspice mc_leakage_40runs.out] i_supply 41] problems
} -result {{40 of 41 Monte Carlo runs came out}}

test magic-drc-1 {DRC count, reasons and error boxes in um} -body {
    set d [usrail::magic::parse_drc [case_text magic drc_errors.out]]
    list [dict get $d count] [llength [dict get $d why]] [llength [dict get $d boxes]] [lindex [dict get $d boxes] 6]
} -result {5 6 17 {11.415 5 11.455 5.14 {Metal1 spacing < 0.14 (met1.2)}}}

test magic-drc-2 {a clean DRC} -body {
    dict get [usrail::magic::parse_drc [case_text magic drc_clean.out]] count
} -result 0

test magic-drc-3 {a DRC output without its count is an error} -body {
    list [catch {usrail::magic::parse_drc [case_text magic drc_nocount.out]} msg] $msg
} -result {1 {usrail: DRC count missing from Magic output}}

test magic-drc-4 {a DRC run in another style than drc(full) is refused} -body {
    list [catch {usrail::magic::parse_drc [case_text magic drc_wrongstyle.out]} msg] $msg
} -result {1 {usrail: DRC ran in style drc(fast), not drc(full) (Magic keeps the old style when asked for an unknown one)}}

test magic-drc-5 {a DRC output that does not say its style is refused} -body {
    set text [string map {USRAIL_DRC_STYLE USRAIL_OTHER} [case_text magic drc_clean.out]]
    list [catch {usrail::magic::parse_drc $text} msg] $msg
} -result {1 {usrail: DRC style not reported by Magic}}

foreach {name match topology props} {
    match       1 1 0
    property    0 1 1
    mismatch    0 0 0
} {
    test netgen-$name "netgen verdict: $name" -body {
        set v [usrail::netgen::verdict [case_text netgen $name.out] [case_text netgen $name.json]]
        list [dict get $v match] [dict get $v topology] [dict get $v property_errors]
    } -result [list $match $topology $props]
}

test netgen-badjson {an unreadable report.json fails the match} -body {
    set v [usrail::netgen::verdict [case_text netgen match.out] "\{not json"]
    list [dict get $v match] [dict get $v reasons]
} -result {0 {{unreadable report.json}}}

test guardring-1 {guard-ring verdicts} -body {
    list [dict get [usrail::guardring::verdict 0 "GUARDRING PASS gates=20"] pass] \
         [dict get [usrail::guardring::verdict 1 "GUARDRING FAIL gates outside=20"] pass] \
         [dict get [usrail::guardring::verdict 1 "GUARDRING PASS gates=20"] pass]
} -result {1 0 0}

test guardring-2 {no verdict line is an error} -body {
    catch {usrail::guardring::verdict 2 "Traceback ..."} msg
    string match {usrail: guard-ring check gave no verdict*} $msg
} -result 1

test mc-chunks-1 {40 runs in parts of 5, seeded seed+part, numbered on; 8 runs are the first 8 of 40} -body {
    set c40 [usrail::flow::mc_chunks 40 100]
    set c8 [usrail::flow::mc_chunks 8 100]
    list [llength $c40] [lindex $c40 end] $c8
} -result {8 {runs 5 seed 107 first 36 part 7} {{runs 5 seed 100 first 1 part 0} {runs 3 seed 101 first 6 part 1}}}

test ngspice-step-bound {a transient stopped by its step bound (`stop after N`) is unfinished: a problem, though a figure was printed} -body {
    set r [usrail::ngspice::parse [case_text ngspice step_bound.out] vpeak]
    list [lindex [dict get $r problems] 0] [llength [dict get $r problems]] [dict get $r note]
} -result {{stopped at its step bound of 300 timepoints: the transient did not finish} 2 {}}

test ngspice-step-bound-2 {the same run without the bound firing (its guard stop) keeps its figure} -body {
    set out [string map {"stop  after 300" "stop when v(vdd) > 3.9"} [case_text ngspice step_bound.out]]
    set r [usrail::ngspice::parse $out vpeak]
    list [dict get $r problems] [dict get $r note]
} -result {{} {stopped by runaway guard: lower bound}}

# timestep_too_small.spice made timestep_too_small.out: ngspice prints its figure anyway
test ngspice-timestep {"Timestep too small" is a failure in its own right, named first, and the figure printed after it is not taken} -body {
    set r [usrail::ngspice::parse [case_text ngspice timestep_too_small.out] vmax]
    list [string match "doAnalyses: TRAN:  Timestep too small*" [lindex [dict get $r problems] 0]] \
        [expr {[llength [dict get $r problems]] >= 2}]
} -result {1 1}

# The exit status counts too: a run whose output looks complete but whose ngspice exited
# non-zero is a failure.
test ngspice-exitcode {a run that printed its figures but exited non-zero fails} -body {
    set dir [scratch parsers exitcode]
    usrail::write_text [file join $dir run.out] [case_text ngspice leakage_ok.out]
    set job [dict create name demo/run dir $dir feeds {leak_standby leak_standby} mc {} view schematic corner tt27 inputs {}]
    list [usrail::flow::collect_sims [list $job] {demo/run 1}] [usrail::flow::collect_sims [list $job] {demo/run 0}]
} -result {{{demo/run: ngspice exit code 1}} {}}

# ---- the margin searches and the release bench (issue 9, part 2): real ngspice 45
# outputs (tests/cases/ngspice/README). A search stops at its first failure and gives the
# last value that passed; when none passed its figure says so and fails its target.
proc search_judged {id output} {
    set spec [usrail::spec::load]
    set row [dict get $spec rows rclamp_mim $id]
    set m [dict get $row measure]
    set r [usrail::ngspice::parse [case_text ngspice $output] $m]
    set f [usrail::figure $id [dict get $r figures $m] view schematic corner ss85 note [usrail::ngspice::figure_note $r $m]]
    set j [usrail::report::judge_fresh $row [list $f] {ss85}]
    return [list [dict get $r problems] [dict get $r figures $m] [usrail::report::marker $f] [dict get $j status]]
}

test search-stopped {an amplitude search stopped by its guard at 3 A: 2.5 A, the stop the search's own failure, not a lower bound} -body {
    set r [usrail::ngspice::parse [case_text ngspice search_pulse_stopped.out] i_pulse_max]
    list {*}[search_judged pulse_max_i search_pulse_stopped.out] [dict get $r note] [usrail::ngspice::figure_note $r i_pulse_max]
} -result {{} 2.500000e+00 {} pass {stopped by runaway guard: lower bound} {the next amplitude of the list failed}}

test search-none-ramp {no ramp of the list passes, not even the slowest (1 us): the slowest, marked a lower bound, fails the <= target} -body {
    search_judged ramp_fast_t search_ramp_none.out
} -result {{} 1.000000e-06 * fail}

test search-none-pulse {no amplitude of the list passes, not even the smallest: 0, failing the >= target} -body {
    search_judged pulse_max_i search_pulse_none.out
} -result {{} 0.000000e+00 {} fail}

test search-none-cap {no added capacitance of the list passes, not even the smallest: 0, failing the >= target} -body {
    search_judged b_cap_margin search_cap_none.out
} -result {{} 0.000000e+00 {} fail}

test release-latched {a clamp latched on after the pulse: its release current fails, its brown-out is a lower bound (the run ended with the rail still low) and fails} -body {
    set r [usrail::ngspice::parse [case_text ngspice release_latched.out] {i_release t_brownout}]
    list [dict get $r problems] [usrail::ngspice::figure_note $r i_release] \
        [string match "lower bound:*" [usrail::ngspice::figure_note $r t_brownout]] \
        [lrange [search_judged release_i release_latched.out] 2 3] [lrange [search_judged brownout_t release_latched.out] 2 3]
} -result {{} {} 1 {{} fail} {* fail}}

test search-note-not-a-problem {a bench's note naming a failed value is the figure's note, never a problem line} -body {
    set r [usrail::ngspice::parse "usrail note x: the next value failed\nx = 2\n" x]
    list [dict get $r problems] [dict get $r notes]
} -result {{} {x {the next value failed}}}

# search_pulse_stepbound.out: the pulse search at ttm40 (issue 9's design); its 2.5 A
# transient crawled at 3.4 V until its step bound: that amplitude failed, 2 A stands.
test ngspice-search-stepbound {in a search deck a transient stopped at its step bound is the value's failure, not a crash} -body {
    set r [usrail::ngspice::parse [case_text ngspice search_pulse_stepbound.out] i_pulse_max]
    list [dict get $r problems] [dict get $r figures i_pulse_max] [usrail::ngspice::figure_note $r i_pulse_max] \
        [string match "*step bound of 20000*failure of the search*" [dict get $r note]]
} -result {{} 2.000000e+00 {the next amplitude of the list failed} 1}

test ngspice-stepbound-not-search {outside a search deck the same stop is still a failed run} -body {
    set out [string map {"usrail search: a transient stopped short" "usrail search: a transient cut short"} [case_text ngspice search_pulse_stepbound.out]]
    expr {[llength [dict get [usrail::ngspice::parse $out i_pulse_max] problems]] > 0}
} -result 1

test ngspice-search-timestep {in a search deck a transient aborted by "Timestep too small" is the value's failure; outside one it is a failed run} -body {
    set text [case_text ngspice search_pulse_timestep.out]
    set r [usrail::ngspice::parse $text i_pulse_max]
    set other [string map {"usrail search: a transient stopped short" "usrail search: a transient cut short"} $text]
    list [dict get $r problems] [dict get $r figures i_pulse_max] \
        [string match "*aborted (timestep too small) counts as a failure of the search*" [dict get $r note]] \
        [string match "*Timestep too small*" [lindex [dict get [usrail::ngspice::parse $other i_pulse_max] problems] 0]]
} -result {{} 2.000000e+00 1 1}

test ngspice-search-exitcode {ngspice's exit code 1 after a search value's aborted or step-bound-stopped transient is expected; after any other run, or any other code, it fails} -body {
    set dir [scratch parsers search_exit]
    usrail::write_text [file join $dir run.out] [case_text ngspice search_pulse_timestep.out]
    set job [dict create name demo/search dir $dir feeds {pulse_max_i i_pulse_max} mc {} view schematic corner tt85 inputs {}]
    # search_pulse_stepbound_exit1.out: the MOS detector's pulse search at ff85, whose
    # 2.5 A transient stopped at its step bound, ngspice exiting 1
    set bound [scratch parsers bound_exit]
    usrail::write_text [file join $bound run.out] [case_text ngspice search_pulse_stepbound_exit1.out]
    set job2 [dict create name demo/bound dir $bound feeds {pulse_max_i i_pulse_max} mc {} view schematic corner ff85 inputs {}]
    # the same output made a plain run (no search protocol line): its stop is a failure
    set plain [scratch parsers plain_exit]
    usrail::write_text [file join $plain run.out] [string map {"usrail search: a transient stopped short" "usrail search: a transient cut short"} \
        [case_text ngspice search_pulse_stepbound_exit1.out]]
    set job3 [dict create name demo/plain dir $plain feeds {pulse_max_i i_pulse_max} mc {} view schematic corner ff85 inputs {}]
    list [usrail::flow::collect_sims [list $job] {demo/search 1}] [usrail::flow::collect_sims [list $job] {demo/search 2}] \
        [usrail::flow::collect_sims [list $job2] {demo/bound 1}] [usrail::flow::collect_sims [list $job2] {demo/bound 2}] \
        [string match "demo/plain: stopped at its step bound*ngspice exit code 1" [lindex [usrail::flow::collect_sims [list $job3] {demo/plain 1}] 0]]
} -result {{} {{demo/search: ngspice exit code 2}} {} {{demo/bound: ngspice exit code 2}} 1}
