# The specification table: the project's file and malformed rows.

test spec-project-1 {the project spec parses and holds every row of the brief} -body {
    set spec [usrail::spec::load]
    lsort [dict keys [dict get $spec rows]]
} -result [lsort {leak_standby rail_peak_v powerup_peak_i on_time_ss area_total beh_match_leak
    beh_match_vpeak sram_bit_exact sram_trim_found sram_trim_mc_stable sram_read_margin
    sram_retention_v sram_trim_range drc_clean lvs_match guard_ring pex_meets faults_missed}]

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

test spec-plan-1 {bench plan: the on-time bench runs only at ss, both views} -body {
    dict get [usrail::spec::bench_plan [usrail::spec::load] rclamp] bench_on_time
} -result {corners {ss85 ssm40} views {extracted schematic} rows on_time_ss}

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
    unknown_corner   {*unknown corner 'xx99'*}
    unknown_unit     {*unknown unit 'furlong'*}
    runs_code        {*invalid command name "exec"*}
    duplicate_row    {*row a: declared twice*}
    none_on_binding  {*row a: brief must be {OP VALUE}*}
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
