# The specification table: the project's file and malformed rows.

# the clamp's rows, every variant alike
set ::clamp_rows [lsort {leak_standby rail_peak_v rail_peak_v_10pf powerup_peak_i on_time_ss area_total
    wire_r_vdd wire_r_vss beh_match_leak beh_match_vpeak beh_match_powerup beh_match_ontime drc_clean lvs_match guard_ring pex_meets faults_missed
    release_i brownout_t glitch_i glitch_on_t ramp_fast_t pulse_max_i b_cap_vss b_cap_margin
    detector_c detector_c_low detector_leak detector_area}]
set ::mom_rows {mom_c_eq1 mom_c_eq2 mom_c_term mom_eq1_err mom_eq2_err mom_c_vx mom_c_design_err}

test spec-project-1 {the project spec parses and holds every row of the brief, keyed by cell} -body {
    set spec [usrail::spec::load]
    list [usrail::spec::cells $spec] \
        [expr {[lsort [dict keys [dict get $spec rows rclamp_mim]]] eq $::clamp_rows}] \
        [expr {[lsort [dict keys [dict get $spec rows rclamp_mos]]] eq $::clamp_rows}] \
        [expr {[lsort [dict keys [dict get $spec rows rclamp_mom]]] eq [lsort [concat $::clamp_rows $::mom_rows]]}] \
        [lsort [dict keys [dict get $spec rows sram8t]]]
} -result {{rclamp_mim rclamp_mom rclamp_mos sram8t} 1 1 1 {drc_clean faults_missed lvs_match pex_meets sram_bit_exact sram_read_margin sram_retention_v sram_trim_found sram_trim_mc_stable sram_trim_range}}

test spec-project-2 {the brief's limits are in force, unit by unit, for every clamp variant} -body {
    set spec [usrail::spec::load]
    lsort -unique [lmap cell {rclamp_mim rclamp_mos rclamp_mom} {
        lmap id {leak_standby rail_peak_v powerup_peak_i on_time_ss area_total} {
            set r [usrail::spec::row $spec $cell $id]
            list [dict get $r limit] [dict get $r brief] [dict get $r unit] [expr {[dict get $r cell] eq $cell}]
        }
    }]
} -result {{{{<= 500} {<= 500} nA 1} {{<= 3.6} {<= 3.6} V 1} {{<= 1} {<= 1} mA 1} {{>= 300} {>= 300} ns 1} {{<= 0.015} {<= 0.015} mm2 1}}}

test spec-project-4 {the calculated rows are declared as calculations: pex_meets, the behavioural match, the MOM's} -body {
    set spec [usrail::spec::load]
    lmap id {pex_meets beh_match_leak beh_match_vpeak beh_match_powerup beh_match_ontime mom_eq1_err mom_eq2_err mom_c_design_err} {
        dict get [usrail::spec::row $spec rclamp_mom $id] calc
    }
} -result {{all_pass extracted} {rel_diff leak_standby/behavioural leak_standby/extracted} {rel_diff rail_peak_v/behavioural rail_peak_v/extracted} {rel_diff powerup_peak_i/behavioural powerup_peak_i/extracted} {rel_diff on_time_ss/behavioural on_time_ss/extracted} {rel_diff mom_c_eq1 mom_c_term} {rel_diff mom_c_eq2 mom_c_term} {rel_diff mom_c_vx param:detector_c}}

test spec-project-5 {the behavioural matches: two binding rows, two stretch rows aiming at the same 10 %, each comparing a row the behavioural view runs} -body {
    set spec [usrail::spec::load]
    lmap id {beh_match_leak beh_match_vpeak beh_match_powerup beh_match_ontime} {
        set r [usrail::spec::row $spec rclamp_mim $id]
        set from [lindex [split [lindex [dict get $r calc] 1] /] 0]
        list [dict get $r kind] [dict get $r limit] [expr {"behavioural" in [dict get [usrail::spec::row $spec rclamp_mim $from] views]}]
    }
} -result {{binding {<= 10} 1} {binding {<= 10} 1} {stretch {<= 10} 1} {stretch {<= 10} 1}}

test spec-project-3 {the project is not released yet} -body {
    dict get [usrail::spec::load] released
} -result 0

test spec-plan-1 {bench plan: the on-time bench runs only at ss, every view, mismatch at ss85 in the transistor views only} -body {
    set p [dict get [usrail::spec::bench_plan [usrail::spec::load] rclamp_mos] bench_on_time]
    list [dict get $p corners] [dict get $p views] [dict get $p feeds] [dict get $p mismatch] \
        [lmap v [dict get $p views] {usrail::spec::mismatch_corners $p $v}]
} -result {{ssm40 ss27 ss85} {behavioural extracted schematic} {on_time_ss t_on} ss85 {{} ss85 ss85}}

test spec-plan-2 {a row that changes a condition gets its own run of the shared bench} -body {
    set plan [usrail::spec::bench_plan [usrail::spec::load] rclamp_mom]
    list [lsort [lmap k [dict keys $plan] {expr {[string match bench_esd_pulse* $k] ? $k : [continue]}}]] \
        [dict get $plan bench_esd_pulse.crail=10p conditions crail] [dict get $plan bench_esd_pulse conditions crail] \
        [dict get $plan bench_esd_pulse.crail=10p bench]
} -result {{bench_esd_pulse bench_esd_pulse.crail=10p} 10p 0 bench_esd_pulse}

test spec-corners-1 {15 corners: tt ff ss sf fs at -40, 27 and 85 C, each paired with an R/C set and an extraction style} -body {
    set spec [usrail::spec::load]
    set got {}
    dict for {name c} [dict get $spec corners] {
        lappend got "[dict get $c fet][dict get $c temp]:[dict get $c rc]/[dict get $c rcx]"
    }
    set got
} -result {tt-40:tt/nom tt27:tt/nom tt85:tt/nom ff-40:hh/hrhc ff27:hh/hrhc ff85:hh/hrhc ss-40:ll/hrlc ss27:ll/hrlc ss85:ll/hrlc sf-40:hh/hrhc sf27:hh/hrhc sf85:hh/hrhc fs-40:ll/hrlc fs27:ll/hrlc fs85:ll/hrlc}

test spec-corners-2 {the binding clamp rows run at all 15 corners in the three views; CI's set holds each row's worst corner} -body {
    set spec [usrail::spec::load]
    set out {}
    foreach id {leak_standby rail_peak_v powerup_peak_i} {
        set r [usrail::spec::row $spec rclamp_mim $id]
        lappend out [llength [dict get $r corners]] [dict get $r views]
    }
    list $out [dict get $spec cornersets ci] [dict get $spec montecarlo runs]
} -result {{15 {schematic extracted behavioural} 15 {schematic extracted behavioural} 15 {schematic extracted behavioural}} {tt27 ff85 ss85 ssm40 sf85 fs85} 40}

test spec-conditions-1 {the bench conditions are the brief's: 1.2 V, 1 A in 10 ns with 150 ns decay, no rail capacitance, 1 us ramp, 10 ns step} -body {
    set c [dict get [usrail::spec::load] conditions]
    lmap k {vdd esd_peak esd_rise esd_decay crail ramp step vg_on} {dict get $c $k}
} -result {1.2 1 10n 150n 0 1u 10n 0.6}

test spec-milestone-1 {the project spec is at milestones 1 and 2, every binding limit of every cell is the one recorded, and milestone 1's record is as it was} -body {
    set spec [usrail::spec::load]
    set moved {}
    dict for {cell rows} [dict get $spec rows] {
        dict for {id row} $rows {
            if {[dict get $row kind] ne "binding"} { continue }
            if {[dict get $spec frozen $id] ne [dict get $row limit]} { lappend moved $cell/$id }
        }
    }
    # milestone 2 adds one row and moves nothing of milestone 1
    set m1 [usrail::read_text [file join $::repo spec milestone1.limits]]
    set m2 [usrail::read_text [file join $::repo spec milestone2.limits]]
    list [dict get $spec milestones] $moved [regexp -all -line {^[a-z]} $m1] \
        [lmap l [split $m2 \n] {expr {[regexp {^[a-z]} $l] ? [lindex $l 0] : [continue]}}]
} -result {{1 2} {} 17 mom_c_design_err}

test spec-milestone-2 {every limit in force is within 2x of the brief (binding rows)} -body {
    set far {}
    dict for {cell rows} [dict get [usrail::spec::load] rows] {
        dict for {id row} $rows {
            if {[dict get $row brief] eq "none" || [dict get $row limit] eq "none"} { continue }
            set b [lindex [dict get $row brief] 1]; set l [lindex [dict get $row limit] 1]
            if {$b != 0 && $l != 0 && max($b/double($l), $l/double($b)) > 2.0} { lappend far $id }
            if {[lindex [dict get $row brief] 0] ne [lindex [dict get $row limit] 0]} { lappend far $id }
        }
    }
    set far
} -result {}

test spec-milestone-ok {a table whose limits are those recorded at its milestone loads} -body {
    dict get [usrail::spec::load [case spec milestone_ok.spec]] milestones
} -result 1

test spec-milestone-later {a second milestone may record a row added since} -body {
    set spec [usrail::spec::load [case spec milestone_second.spec]]
    list [dict get $spec milestones] [dict get $spec frozen late]
} -result {{1 2} {<= 7}}

test spec-factor2-half {a >= limit moved to exactly half the brief, with a reason, is accepted} -body {
    dict get [usrail::spec::load [case spec limit_half_ok.spec]] rows demo ontime limit
} -result {>= 150}

test spec-minimal-1 {a valid small table parses} -body {
    set spec [usrail::spec::load [case spec minimal.spec]]
    list [dict keys [dict get $spec corners]] [dict keys [dict get $spec rows demo]]
} -result {{tt27 ss85} {leak ontime drc_clean pex_meets margin}}

test spec-factor2-1 {a limit moved by 2x with a reason is accepted} -body {
    dict get [usrail::spec::load [case spec limit_factor2_ok.spec]] rows demo leak limit
} -result {<= 1000}

test spec-datasheet-1 {a datasheet's rows bind every cell of its folder, `cells` narrows a row, and each cell's row is its own} -body {
    set spec [usrail::spec::load [case spec datasheet.spec]]
    list [usrail::spec::cells $spec] [dict keys [dict get $spec rows pair_a]] [dict keys [dict get $spec rows pair_b]] \
        [dict get $spec rows pair_b only_b cell] [dict get $spec rows demo leak cell]
} -result {{demo pair_a pair_b} {shared drc_clean} {shared only_b drc_clean} pair_b demo}

foreach {name pattern} {
    missing_key      {*row leak: missing 'unit'*}
    bad_op           {*row leak: brief must be {OP VALUE}*}
    limit_no_reason  {*limit differs from the brief without a 'reason'*}
    limit_factor3    {*moves more than a factor of 2*}
    limit_factor2_01 {*limit 1005 moves more than a factor of 2 from the brief's 500*}
    limit_half_past  {*limit 149 moves more than a factor of 2 from the brief's 300*}
    target_no_reason {*row wire: a target where the brief sets none needs a 'reason'*}
    unknown_corner   {*unknown corner 'xx99'*}
    unknown_unit     {*unknown unit 'furlong'*}
    runs_code        {*invalid command name "exec"*}
    duplicate_row    {*row a: declared twice*}
    duplicate_corner {*corner ss85: declared twice*}
    unknown_key      {*row leak: unknown key 'lmit'*}
    bad_rcx          {*corner ss85: rcx 'hrxx' is not one of: nom hrhc lrlc hrlc lrhc*}
    bad_rc           {*corner ss85: rc 'lx' is not one of: tt ll hh hl lh*}
    old_corner_form  {*corner tt27: expected 'corner NAME fet F rc RC temp DEGC rcx STYLE'*}
    unknown_cornerset {*cornerset ci: unknown corner 'ff85'*}
    missing_measure  {*row leak: bench bench_leakage needs 'measure'*}
    none_on_binding  {*row a: brief must be {OP VALUE}*}
    milestone_moved  {*row leak: limit <= 600 differs from <= 500 fixed at milestone 1*}
    milestone_unrecorded {*row late: binding row not in the milestone 1 record*}
    milestone_norecord {*milestone 1: no record file *no_such_file.limits*}
    unknown_cell     {*row leak: cell 'dmeo' has no folder cells/dmeo (known: *demo*}
    unknown_bench    {*row leak: cell demo has no bench 'bench_leakge' (known: bench_leakage, bench_on_time)*}
    unknown_measure  {*row leak: bench bench_leakage does not measure 'i_suply' (its header: i_supply)*}
    unknown_condition {*row leak: unknown condition 'cral' (the spec's conditions: vdd, crail)*}
    duplicate_conditions {*'conditions' declared twice*}
    duplicate_condition_name {*conditions: not a list of name value pairs, each name once*}
    duplicate_montecarlo {*'montecarlo' declared twice*}
    duplicate_released {*'released' declared twice*}
    duplicate_cornerset {*cornerset ci: declared twice*}
    datasheet_nofolder {*datasheet nosuchcell: no cell folder cells/nosuchcell*}
    datasheet_nofile {*datasheet pair: cannot read *no_such_sheet.spec*}
    datasheet_corner {*datasheet_corner_rows.spec: invalid command name "corner"*}
    datasheet_foreign {*row leak: cell 'demo' is not a cell of this datasheet (pair_a, pair_b)*}
    datasheet_twice {*row shared: declared twice for cell pair_a*}
    row_nocell {*row leak: missing 'cell'*}
    calc_unknown {*row both of demo: calc sum leak drc_clean: unknown calculation 'sum' (known: all_pass, rel_diff)*}
    calc_norow {*row match of demo: calc rel_diff leak/behavioural lekage/extracted: no row 'lekage' of this cell*}
    calc_noview {*row match of demo: calc rel_diff leak/behavioural leak: leak is simulated: name its view, leak/VIEW*}
    calc_nocalc {*row match: 'calc {NAME ARG ...}' goes with 'bench calc', and only there*}
    calc_param_first {*row err of demo: calc rel_diff param:detector_c leak/extracted: A must be a row's figure, not a parameter*}
    milestone_relimit {*milestone 2: row leak recorded again at <= 600, fixed before at <= 500*}
    milestone_twice {*'milestone 1' declared twice*}
} {
    test spec-bad-$name "malformed spec ($name) is a one-line usrail error" -body {
        list [catch {usrail::spec::load [case spec $name.spec]} msg opts] \
            [lindex [dict get $opts -errorcode] 0] [string match $pattern $msg] \
            [string match "usrail: spec *" $msg]
    } -result {1 USRAIL 1 1}
}

test spec-bad-runs_code-2 {a spec file cannot run commands} -body {
    catch {usrail::spec::load [case spec runs_code.spec]}
    file exists /tmp/usrail_spec_must_not_run
} -result 0
