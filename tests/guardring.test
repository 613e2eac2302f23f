# The guard-ring check (lib/usrail/guardring.py) on small layouts drawn at test time by
# tests/cases/guardring/make_cases.py (no GDS is committed): each fault it exists for
# must fail with its own reason, and what is right must pass. The real rclamp cell is
# left to the sign-off test (signoff.test), which builds it.

# The latch-up distance as the wrapper takes it: LU.2 from the layout rule table.
proc ring_lu {} {
    if {![namespace exists ::layout::rules]} {
        source [file join $::repo lib layout sky130_rules.tcl]
    }
    return [::layout::rules::get lu.ptap.dist]
}

proc ring_dir {} { return [file join [tcltest::temporaryDirectory] guardring] }

# Draws every case once, into the tests' scratch folder; returns the case names.
proc ring_draw {} {
    if {![info exists ::ring_drawn]} {
        file delete -force [ring_dir]
        set ::ring_drawn [exec [usrail::guardring::python] \
            [file join $::tests_dir cases guardring make_cases.py] [ring_dir] 2>@1]
    }
    return $::ring_drawn
}

# Runs the check on a path; returns {exitcode output}.
proc ring_run {gds args} {
    set code 0
    set cmd [list [usrail::guardring::python] [file join $::repo lib usrail guardring.py] $gds {*}$args]
    if {[catch {exec {*}$cmd 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
    }
    regsub {\n?child process exited abnormally$} $out {} out
    return [list $code $out]
}

# Checks a drawn case as the wrapper does; returns {exitcode line} where line is the one
# GUARDRING line (an error when there is not exactly one).
proc ring_case {name args} {
    ring_draw
    set lu [ring_lu]
    lassign [ring_run [file join [ring_dir] $name.gds] rclamp --lu-dist $lu --net VSS {*}$args] code out
    set lines [regexp -all -inline -line {^GUARDRING .*$} $out]
    if {[llength $lines] != 1} { error "case $name: [llength $lines] GUARDRING lines in: $out" }
    return [list $code [lindex $lines 0]]
}

proc ring_field {line key} {
    if {![regexp "\\m$key=(\\S+)" $line -> value]} { error "no $key= in: $line" }
    return $value
}

proc ring_reason {line} {
    if {![regexp {reason="([^"]*)"} $line -> reason]} { return "" }
    return $reason
}

test guardring-draw {make_cases.py draws one GDS per case} -body {
    set names [ring_draw]
    list [llength $names] [lmap n $names {file exists [file join [ring_dir] $n.gds]}]
} -result {13 {1 1 1 1 1 1 1 1 1 1 1 1 1}}

test guardring-rule {the LU distance is the rule table's, and the check reports it} -body {
    lassign [ring_case good] code line
    list [ring_lu] [expr {[ring_field $line lu_dist_um] == [ring_lu]}]
} -result {15.0 1}

test guardring-good {NMOS VDD to VSS in a ring tied to VSS by mcon and met1: pass} -body {
    lassign [ring_case good] code line
    list $code [lindex $line 1] [ring_field $line discharge_gates] [ring_field $line rings] \
        [ring_field $line ring_nets] [ring_field $line gates_outside] [ring_field $line diff_beyond_lu]
} -result {0 PASS 4 1 VSS 0 0}

test guardring-logic-outside {a logic NMOS (drain on no port) outside any ring does not count} -body {
    lassign [ring_case logic_outside] code line
    list $code [lindex $line 1] [ring_field $line discharge_gates]
} -result {0 PASS 4}

# Each fault: the verdict, and the reason that must be named in it.
foreach {name reason} {
    ring_float {ring net not VSS (floating)}
    ring_vdd   {ring net not VSS (VDD)}
    ring_cap   {ring net not VSS (floating)}
    ring_ntap  {no p-tap ring}
    ring_gap   {no p-tap ring}
    ring_far   {beyond LU distance}
    no_device  {no discharge device}
    logic_only {no discharge device}
    lu_licon   {beyond LU distance}
    lu_past    {beyond LU distance}
} {
    test guardring-$name "the $name fault fails for '$reason'" -body {
        lassign [ring_case $name] code line
        list $code [lindex $line 1] [string match "*$reason*" [ring_reason $line]]
    } -result {1 FAIL 1}
}

test guardring-float-gates {a floating ring protects no gate and ties no diffusion} -body {
    lassign [ring_case ring_float] code line
    set r [ring_reason $line]
    list [ring_field $line ring_nets] [ring_field $line gates_outside] \
        [string match "*4 discharge gates outside*" $r] [string match "*beyond LU*" $r]
} -result {floating 4 1 1}

test guardring-far {a tied ring around a 36 um block: the gates are inside, the middle is too far} -body {
    lassign [ring_case ring_far] code line
    list [ring_field $line discharge_gates] [ring_field $line gates_outside] \
        [expr {[ring_field $line diff_beyond_lu] > 0}] [expr {[ring_field $line max_dist_um] > 18}]
} -result {50 0 1 1}

test guardring-no-device {a ring without transistors fails, where the old check passed with 0 gates} -body {
    lassign [ring_case no_device] code line
    list [ring_field $line discharge_gates] [ring_field $line rings] [ring_field $line max_dist_um]
} -result {0 1 none}

test guardring-lu-inside {drain 14.9 um from the nearest ring licon: pass, measured to 0.03 um} -body {
    lassign [ring_case lu_inside] code line
    set d [ring_field $line max_dist_um]
    list $code [lindex $line 1] [expr {$d >= 14.9 && $d <= 14.93}]
} -result {0 PASS 1}

test guardring-lu-licon {drain 15.1 um from the licon but 14.885 um from the tap: measured from the licon} -body {
    lassign [ring_case lu_licon] code line
    set d [ring_field $line max_dist_um]
    list [ring_field $line diff_beyond_lu] [expr {$d >= 15.1 && $d <= 15.13}]
} -result {1 1}

test guardring-lu-arg {the distance is the argument's: lu_past passes at --lu-dist 15.5} -body {
    ring_draw
    lassign [ring_run [file join [ring_dir] lu_past.gds] rclamp --lu-dist 15.5 --net VSS] code out
    list $code [regexp -line {^GUARDRING PASS .*lu_dist_um=15.5$} $out]
} -result {0 1}

test guardring-net-arg {the ring's net is the argument's: with --net GND nothing is a discharge device} -body {
    lassign [ring_case good --net GND] code line
    list $code [string match "*no discharge device*" [ring_reason $line]]
} -result {1 1}

foreach {what gds args} {
    missing-file nope.gds {rclamp --lu-dist 15}
    missing-cell good.gds {nocell --lu-dist 15}
    no-lu-dist   good.gds {rclamp --net VSS}
    bad-lu-dist  good.gds {rclamp --lu-dist -3}
} {
    test guardring-error-$what "$what: exit 2 with a GUARDRING ERROR line" -body {
        ring_draw
        lassign [ring_run [file join [ring_dir] $gds] {*}$args] code out
        list $code [regexp -line {^GUARDRING ERROR \S} $out] [regexp -line {^GUARDRING (PASS|FAIL)} $out]
    } -result {2 1 0}
}

# The ring faults' catcher, through the wrapper the faults step uses: the check's
# verdict on a drawn case, read as caught or not.
proc ring_catch {name} {
    ring_draw
    set dir [usrail::fresh_dir [file join [ring_dir] catch_$name]]
    set v [usrail::guardring::check rclamp [file join [ring_dir] $name.gds] $dir]
    return [dict get [usrail::faults::ring_verdict $v] caught]
}

test guardring-catcher-1 {n-diffusion just inside LU.2 of the ring's contacts: the fault is not caught} -body {
    ring_catch lu_inside
} -result 0

test guardring-catcher-2 {just past LU.2, a floating ring, an n-tap ring, a far ring: caught} -body {
    lmap c {lu_past ring_float ring_ntap ring_far} { ring_catch $c }
} -result {1 1 1 1}
