# The specification table (spec/usrail.spec): corners, rows, release mark.
# Parsed in a safe interpreter so a spec file can only declare, never run code.

namespace eval usrail::spec {
    variable ops     {<= >= ==}
    variable kinds   {binding stretch}
    variable steps   {layout drc lvs guardring pex faults none}
    variable views   {schematic extracted}
    variable units   {V 1 mV 1e-3 A 1 mA 1e-3 uA 1e-6 nA 1e-9 pA 1e-12
                      s 1 us 1e-6 ns 1e-9 mm2 1 um2 1e-6 % 1 count 1 bool 1}
    variable required {text cell brief limit unit kind bench}
}

proc usrail::spec::default_file {} {
    return [file join $usrail::root spec usrail.spec]
}

proc usrail::spec::bad {file message} {
    return -code error -errorcode {USRAIL SPEC} "usrail: spec $file: $message"
}

# The declare_* aliases fill `parsed` while a file is evaluated.
# Returns {released BOOL corners {NAME {lib L temp T}} rows {ID ROWDICT}} in file order.
proc usrail::spec::load {{file ""}} {
    if {$file eq ""} { set file [default_file] }
    if {![file readable $file]} { bad $file "cannot read the file" }
    variable parsed [dict create released 0 corners {} rows {}]
    set interp [interp create -safe]
    foreach cmd {corner row released} {
        interp alias $interp $cmd {} usrail::spec::declare_$cmd $file
    }
    try {
        $interp eval [usrail::read_text $file]
        set state $parsed
    } trap {USRAIL} {msg opts} {
        return -options $opts $msg
    } on error {msg} {
        bad $file $msg
    } finally {
        interp delete $interp
    }
    foreach {id row} [dict get $state rows] {
        check_row $file $id $row [dict get $state corners]
    }
    return $state
}

proc usrail::spec::declare_released {file value} {
    variable parsed
    if {![string is boolean -strict $value]} { bad $file "released must be yes or no, not '$value'" }
    dict set parsed released [string is true $value]
}

proc usrail::spec::declare_corner {file name args} {
    variable parsed
    if {[llength $args] != 4 || [lindex $args 0] ne "lib" || [lindex $args 2] ne "temp"} {
        bad $file "corner $name: expected 'corner NAME lib SECTION temp DEGC'"
    }
    lassign $args - lib - temp
    if {![string is double -strict $temp]} { bad $file "corner $name: temp '$temp' is not a number" }
    dict set parsed corners $name [dict create lib $lib temp $temp]
}

proc usrail::spec::declare_row {file id body} {
    variable parsed
    if {[catch {dict size $body}]} { bad $file "row $id: body is not a list of key value pairs" }
    if {[dict exists $parsed rows $id]} { bad $file "row $id: declared twice" }
    dict set parsed rows $id $body
}

proc usrail::spec::check_row {file id row corners} {
    variable required; variable kinds; variable units; variable views
    foreach key $required {
        if {![dict exists $row $key]} { bad $file "row $id: missing '$key'" }
    }
    if {[dict get $row kind] ni $kinds} { bad $file "row $id: kind must be one of $kinds" }
    if {![dict exists $units [dict get $row unit]]} {
        bad $file "row $id: unknown unit '[dict get $row unit]' (known: [dict keys $units])"
    }
    check_limits $file $id $row
    if {[is_sim_row $row]} {
        foreach key {corners views} {
            if {![dict exists $row $key]} { bad $file "row $id: bench [dict get $row bench] needs '$key'" }
        }
        foreach c [dict get $row corners] {
            if {![dict exists $corners $c]} { bad $file "row $id: unknown corner '$c'" }
        }
        foreach v [dict get $row views] {
            if {$v ni $views} { bad $file "row $id: unknown view '$v' (known: $views)" }
        }
    }
}

# A limit is {OP VALUE}; `none` only for stretch rows. The limit in force may differ from
# the brief only with a written reason and by a factor of 2 at most.
proc usrail::spec::check_limits {file id row} {
    variable ops
    set stretch [expr {[dict get $row kind] eq "stretch"}]
    foreach key {brief limit} {
        set lim [dict get $row $key]
        if {$lim eq "none" && $stretch} { continue }
        if {[llength $lim] != 2 || [lindex $lim 0] ni $ops || ![string is double -strict [lindex $lim 1]]} {
            bad $file "row $id: $key must be {OP VALUE} with OP in $ops, not '$lim'"
        }
    }
    set brief [dict get $row brief]
    set limit [dict get $row limit]
    if {$brief eq $limit} { return }
    if {![dict exists $row reason] || [string trim [dict get $row reason]] eq ""} {
        bad $file "row $id: limit differs from the brief without a 'reason'"
    }
    if {[lindex $brief 0] ne [lindex $limit 0]} { bad $file "row $id: limit changes the comparison" }
    set b [lindex $brief 1]; set l [lindex $limit 1]
    if {$b == 0 || $l == 0 || max($b/double($l), $l/double($b)) > 2.0} {
        bad $file "row $id: limit $l moves more than a factor of 2 from the brief's $b"
    }
}

proc usrail::spec::is_sim_row {row} {
    variable steps
    return [expr {[dict get $row bench] ni $steps}]
}

proc usrail::spec::unit_scale {unit} {
    variable units
    return [dict get $units $unit]
}

proc usrail::spec::rows_of_cell {spec cell} {
    return [dict filter [dict get $spec rows] script {id row} {
        expr {[dict get $row cell] eq $cell}
    }]
}

proc usrail::spec::corner {spec name} {
    if {![dict exists $spec corners $name]} {
        usrail::fail "unknown corner '$name' (known: [join [dict keys [dict get $spec corners]] {, }])"
    }
    return [dict get $spec corners $name]
}

# Runs a cell needs: bench -> {corners C views V rows R}, from the rows the bench feeds.
proc usrail::spec::bench_plan {spec cell} {
    set plan {}
    dict for {id row} [rows_of_cell $spec $cell] {
        if {![is_sim_row $row]} { continue }
        set bench [dict get $row bench]
        foreach key {corners views} {
            set have [expr {[dict exists $plan $bench $key] ? [dict get $plan $bench $key] : {}}]
            dict set plan $bench $key [lsort -unique [concat $have [dict get $row $key]]]
        }
        dict lappend plan $bench rows $id
    }
    return $plan
}
