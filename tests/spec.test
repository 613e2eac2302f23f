# The specification table: the project's file and malformed rows.

test spec-project-1 {the project spec parses and holds every row of the brief} -body {
    set spec [usrail::spec::load]
    lsort [dict keys [dict get $spec rows]]
} -result [lsort {leak_standby rail_peak_v rail_peak_v_10pf powerup_peak_i on_time_ss area_total
    wire_r_vdd wire_r_vss beh_match_leak
    beh_match_vpeak sram_bit_exact sram_trim_found sram_trim_mc_stable sram_read_margin
    sram_retention_v sram_trim_range drc_clean lvs_match guard_ring pex_meets faults_missed
    release_i brownout_t glitch_i glitch_on_t ramp_fast_t pulse_max_i b_cap_vss b_cap_margin}]

test spec-project-2 {the brief's limits are in force, unit by unit} -body {
    set spec [usrail::spec::load]
    lmap id {leak_standby rail_peak_v powerup_peak_i on_time_ss area_total} {
        set r [dict get $spec rows $id]
        list [dict get $r limit] [dict get $r brief] [dict get $r unit]
    }
} -result {{{<= 500} {<= 500} nA} {{<= 3.6} {<= 3.6} V} {{<= 1} {<= 1} mA} {{>= 300} {>= 300} ns} {{<= 0.015} {<= 0.015} mm2}}

test spec-project-3 {the project is not released yet} -body {
    dict get [usrail::spec::load] released
} -result 0

test spec-plan-1 {bench plan: the on-time bench runs only at ss, both views, mismatch at ss85} -body {
    set p [dict get [usrail::spec::bench_plan [usrail::spec::load] rclamp] bench_on_time]
    list [dict get $p corners] [dict get $p views] [dict get $p feeds] [dict get $p mismatch]
} -result {{ssm40 ss27 ss85} {extracted schematic} {on_time_ss t_on} ss85}

test spec-plan-2 {a row that changes a condition gets its own run of the shared bench} -body {
    set plan [usrail::spec::bench_plan [usrail::spec::load] rclamp]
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

test spec-corners-2 {the binding clamp rows run at all 15 corners in both views; CI's set holds each row's worst corner} -body {
    set spec [usrail::spec::load]
    set out {}
    foreach id {leak_standby rail_peak_v powerup_peak_i} {
        set r [dict get $spec rows $id]
        lappend out [llength [dict get $r corners]] [dict get $r views]
    }
    list $out [dict get $spec cornersets ci] [dict get $spec montecarlo runs]
} -result {{15 {schematic extracted} 15 {schematic extracted} 15 {schematic extracted}} {tt27 ff85 ss85 ssm40 sf85 fs85} 40}

test spec-conditions-1 {the bench conditions are the brief's: 1.2 V, 1 A in 10 ns with 150 ns decay, no rail capacitance, 1 us ramp, 10 ns step} -body {
    set c [dict get [usrail::spec::load] conditions]
    lmap k {vdd esd_peak esd_rise esd_decay crail ramp step vg_on} {dict get $c $k}
} -result {1.2 1 10n 150n 0 1u 10n 0.6}

test spec-milestone-1 {the project spec is at milestone 1 and every binding limit is the one recorded then} -body {
    set spec [usrail::spec::load]
    set moved {}
    dict for {id row} [dict get $spec rows] {
        if {[dict get $row kind] ne "binding"} { continue }
        if {[dict get $spec frozen $id] ne [dict get $row limit]} { lappend moved $id }
    }
    list [dict get $spec milestone] $moved
} -result {1 {}}

test spec-milestone-2 {every limit in force is within 2x of the brief (binding rows)} -body {
    set far {}
    dict for {id row} [dict get [usrail::spec::load] rows] {
        if {[dict get $row brief] eq "none" || [dict get $row limit] eq "none"} { continue }
        set b [lindex [dict get $row brief] 1]; set l [lindex [dict get $row limit] 1]
        if {$b != 0 && $l != 0 && max($b/double($l), $l/double($b)) > 2.0} { lappend far $id }
        if {[lindex [dict get $row brief] 0] ne [lindex [dict get $row limit] 0]} { lappend far $id }
    }
    set far
} -result {}

test spec-milestone-ok {a table whose limits are those recorded at its milestone loads} -body {
    dict get [usrail::spec::load [case spec milestone_ok.spec]] milestone
} -result 1

test spec-factor2-half {a >= limit moved to exactly half the brief, with a reason, is accepted} -body {
    dict get [usrail::spec::load [case spec limit_half_ok.spec]] rows ontime limit
} -result {>= 150}

test spec-minimal-1 {a valid small table parses} -body {
    set spec [usrail::spec::load [case spec minimal.spec]]
    list [dict keys [dict get $spec corners]] [llength [dict keys [dict get $spec rows]]]
} -result {{tt27 ss85} 5}

test spec-factor2-1 {a limit moved by 2x with a reason is accepted} -body {
    dict get [usrail::spec::load [case spec limit_factor2_ok.spec]] rows leak limit
} -result {<= 1000}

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
