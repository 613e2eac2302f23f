# The command line: clear one-line errors, never a traceback; a missing kit says nokit.

test cli-usage-1 {no arguments prints usage and exits 2} -body {
    lassign [usrail_cli] code out
    list $code [string match "usage: usrail*" $out]
} -result {2 1}

test cli-unknown-command {unknown command} -body {
    usrail_cli frobnicate rclamp
} -result {1 {usrail: unknown command 'frobnicate' (known: sim, layout, drc, lvs, guardring, pex, wire, momcap, faults, sweep, check, signoff, datasheet, calibrate; usrail --help)}}

test cli-unknown-cell {unknown cell} -body {
    usrail_cli drc nosuchcell
} -result {1 {usrail: unknown cell 'nosuchcell' (known: rclamp_mim, rclamp_mom, rclamp_mos, sram8t)}}

test cli-unknown-cell-2 {the clamp's folder is not a cell: its variants are} -body {
    usrail_cli signoff rclamp
} -result {1 {usrail: unknown cell 'rclamp' (known: rclamp_mim, rclamp_mom, rclamp_mos, sram8t)}}

test cli-momcap-1 {momcap on a cell without a drawn MOM says so} -body {
    usrail_cli momcap rclamp_mim
} -result {1 {usrail: cell rclamp_mim has no row measured by momcap (no drawn MOM)}}

test cli-unknown-corner {unknown corner} -body {
    usrail_cli sim rclamp_mim --corners tt27,zz99
} -result {1 {usrail: unknown corner 'zz99' (known: ttm40, tt27, tt85, ffm40, ff27, ff85, ssm40, ss27, ss85, sfm40, sf27, sf85, fsm40, fs27, fs85)}}

test cli-unknown-view {unknown view (the behavioural view misspelt)} -body {
    usrail_cli sim rclamp_mos --view behavioral
} -result {1 {usrail: unknown view 'behavioral' (known: schematic, extracted, behavioural)}}

test cli-bad-option {unknown option} -body {
    lindex [usrail_cli lvs rclamp_mim --fast 1] 0
} -result 1

test cli-bad-jobs {--jobs must be a positive integer} -body {
    usrail_cli lvs rclamp_mim --jobs zero
} -result {1 {usrail: --jobs must be an integer >= 1}}

test cli-bad-mc {--mc-runs must be an integer >= 0} -body {
    usrail_cli sim rclamp_mom --mc-runs -1
} -result {1 {usrail: --mc-runs must be an integer >= 0}}

test cli-sweep-1 {sweep without values says how to call it} -body {
    usrail_cli sweep rclamp_mim discharge_w
} -result {1 {usrail: sweep needs a parameter and values: usrail sweep rclamp_mim PARAM V1,V2,...}}

test cli-sweep-2 {sweep of a parameter the cell does not have} -body {
    usrail_cli sweep rclamp_mim discharge_x 1,2 --layout no
} -result {1 {usrail: cell rclamp_mim has no parameter 'discharge_x' (known: detector, detector_c, mim_w, mos_wf, mos_nf, mos_l, mos_w, mom_fx, mom_l, mom_my, mom_w, mom_s, mom_gap, discharge_w, discharge_wf, discharge_l, discharge_nf, fast_w, fast_wf, fast_l, fast_nf, bleed_w, bleed_l)}}

test cli-cornerset-1 {--corners takes corner-set names} -body {
    usrail::spec::select_corners [usrail::spec::load] ci,tt85
} -result {ff85 fs85 sf85 ss85 ssm40 tt27 tt85}

# nokit: the kit is missing or unknown; usrail must say so and name what it looked for.
test nokit-1 {nokit: PDK_ROOT points nowhere} -body {
    lassign [usrail_cli_env {PDK_ROOT /nonexistent/pdk} layout rclamp_mim] code out
    list $code [string match "nokit: no kit directory /nonexistent/pdk/*" $out]
} -result {1 1}

test nokit-2 {nokit: PDK unset} -body {
    lassign [usrail_cli_env {PDK {}} drc rclamp_mos] code out
    list $code [string match "nokit: environment variable PDK is not set*" $out]
} -result {1 1}

test nokit-3 {nokit: a kit without the ngspice library is named} -setup {
    set fake [file join [tcltest::temporaryDirectory] fakepdk]
    file mkdir [file join $fake sky130A libs.tech]
} -body {
    lassign [usrail_cli_env [list PDK_ROOT $fake PDK sky130A] sim rclamp_mom] code out
    list $code [string match "nokit: kit file missing: */combined/sky130.lib.spice (spice_lib)" $out]
} -cleanup {
    file delete -force $fake
} -result {1 1}

test cli-check-nokit {check needs no kit: it reads the spec and the figures} -body {
    lassign [usrail_cli_env {PDK_ROOT /nonexistent/pdk} check rclamp_mim] code out
    list $code [regexp {UNMET \(\d+\):} $out]
} -result {0 1}

test cli-datasheet-1 {datasheet needs a cell folder, and one that exists} -body {
    list [usrail_cli datasheet] [usrail_cli datasheet nosuch]
} -result {{1 {usrail: datasheet needs a cell folder: usrail datasheet FOLDER [--out FILE]}} {1 {usrail: datasheet: no cell folder cells/nosuch}}}

test cli-check-corners {check --corners judges those corners and says so; an unknown corner is refused} -body {
    set b [scratch cli check_corners]
    lassign [usrail_cli_env [list USRAIL_BUILD $b] check rclamp_mim --corners ss] code out
    list $code [lindex [split $out \n] 0] [regexp -line {^row\s+view\s+limit\s+brief\s+ssm40\s+ss27\s+ss85\s+worst\s+margin\s+status$} $out] \
        [usrail_cli_env [list USRAIL_BUILD $b] check --corners zz]
} -result {0 {judged at 3 of 15 corners (ssm40, ss27, ss85): the figures at the others are not judged} 1 {1 {usrail: unknown corner 'zz' (known: ttm40, tt27, tt85, ffm40, ff27, ff85, ssm40, ss27, ss85, sfm40, sf27, sf85, fsm40, fs27, fs85)}}}
