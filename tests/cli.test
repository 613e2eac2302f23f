# The command line: clear one-line errors, never a traceback; a missing kit says nokit.

test cli-usage-1 {no arguments prints usage and exits 2} -body {
    lassign [usrail_cli] code out
    list $code [string match "usage: usrail*" $out]
} -result {2 1}

test cli-unknown-command {unknown command} -body {
    usrail_cli frobnicate rclamp
} -result {1 {usrail: unknown command 'frobnicate' (known: sim, layout, drc, lvs, guardring, pex, faults, check, signoff; usrail --help)}}

test cli-unknown-cell {unknown cell} -body {
    usrail_cli drc nosuchcell
} -result {1 {usrail: unknown cell 'nosuchcell' (known: rclamp)}}

test cli-unknown-corner {unknown corner} -body {
    usrail_cli sim rclamp --corners tt27,zz99
} -result {1 {usrail: unknown corner 'zz99' (known: tt27, ff85, ss85, ssm40)}}

test cli-unknown-view {unknown view} -body {
    usrail_cli sim rclamp --view behavioural
} -result {1 {usrail: unknown view 'behavioural' (known: schematic, extracted)}}

test cli-bad-option {unknown option} -body {
    lindex [usrail_cli lvs rclamp --fast 1] 0
} -result 1

test cli-bad-jobs {--jobs must be a positive integer} -body {
    usrail_cli lvs rclamp --jobs zero
} -result {1 {usrail: --jobs must be a positive integer}}

# nokit: the kit is missing or unknown; usrail must say so and name what it looked for.
test nokit-1 {nokit: PDK_ROOT points nowhere} -body {
    lassign [usrail_cli_env {PDK_ROOT /nonexistent/pdk} layout rclamp] code out
    list $code [string match "nokit: no kit directory /nonexistent/pdk/*" $out]
} -result {1 1}

test nokit-2 {nokit: PDK unset} -body {
    lassign [usrail_cli_env {PDK {}} drc rclamp] code out
    list $code [string match "nokit: environment variable PDK is not set*" $out]
} -result {1 1}

test nokit-3 {nokit: a kit without the ngspice library is named} -setup {
    set fake [file join [tcltest::temporaryDirectory] fakepdk]
    file mkdir [file join $fake sky130A libs.tech]
} -body {
    lassign [usrail_cli_env [list PDK_ROOT $fake PDK sky130A] sim rclamp] code out
    list $code [string match "nokit: kit file missing: */combined/sky130.lib.spice (spice_lib)" $out]
} -cleanup {
    file delete -force $fake
} -result {1 1}

test cli-check-nokit {check needs no kit: it reads the spec and the figures} -body {
    lassign [usrail_cli_env {PDK_ROOT /nonexistent/pdk} check rclamp] code out
    list $code [regexp {UNMET \(\d+\):} $out]
} -result {0 1}
