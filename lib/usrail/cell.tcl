# A cell's own description (cells/CELL/cell.tcl) and the views built from it.

namespace eval usrail::cell {}

proc usrail::cell::dir {cell} {
    return [file join $usrail::root cells $cell]
}

proc usrail::cell::known {} {
    set names {}
    foreach f [glob -nocomplain -directory [file join $usrail::root cells] */cell.tcl] {
        lappend names [file tail [file dirname $f]]
    }
    return [lsort $names]
}

# Returns {name CELL ports {..} params {NAME VALUE ..} faults {NAME CATCHER ..}}.
proc usrail::cell::load {cell} {
    if {![regexp {^[A-Za-z0-9_]+$} $cell] || $cell ni [known]} {
        usrail::fail "unknown cell '$cell' (known: [join [known] {, }])"
    }
    variable parsed [dict create name $cell ports {} params {} faults {}]
    set interp [interp create -safe]
    interp alias $interp ports {} usrail::cell::declare ports
    interp alias $interp param {} usrail::cell::declare params
    interp alias $interp fault {} usrail::cell::declare faults
    set file [file join [dir $cell] cell.tcl]
    try {
        $interp eval [usrail::read_text $file]
    } on error {msg} {
        usrail::fail "cell file $file: $msg"
    } finally {
        interp delete $interp
    }
    return $parsed
}

proc usrail::cell::declare {key args} {
    variable parsed
    switch $key {
        ports { dict set parsed ports $args }
        default {
            if {[llength $args] != 2} { error "'$key' takes NAME VALUE, got '$args'" }
            dict set parsed $key {*}$args
        }
    }
}

# The transistor netlist with the cell parameters substituted; also the LVS schematic.
proc usrail::cell::schematic {info} {
    set cell [dict get $info name]
    set template [file join [dir $cell] netlist $cell.spice]
    set map {}
    dict for {name value} [dict get $info params] { lappend map @$name@ $value }
    set text [string map $map [usrail::read_text $template]]
    if {[regexp {@[A-Za-z0-9_]+@} $text left]} {
        usrail::fail "netlist $template: no cell parameter for $left"
    }
    set out [usrail::build_dir $cell netlist $cell.spice]
    usrail::write_text $out $text
    return $out
}

# The netlist a sim view runs: the schematic, or the RC extraction that `pex` left.
proc usrail::cell::view_netlist {info view} {
    set cell [dict get $info name]
    switch $view {
        schematic { return [schematic $info] }
        extracted {
            set pex [usrail::build_dir $cell pex $cell.pex.spice]
            if {![file exists $pex]} {
                usrail::fail "no extracted netlist $pex: run 'usrail pex $cell' first"
            }
            return $pex
        }
        default { usrail::fail "unknown view '$view' (known: schematic, extracted)" }
    }
}

proc usrail::cell::benches {cell} {
    return [lsort [lmap f [glob -nocomplain -directory [file join [dir $cell] bench] *.spice] {
        file rootname [file tail $f]
    }]]
}
