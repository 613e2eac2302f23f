# A cell's own description (cells/CELL/cell.tcl) and the views built from it.

namespace eval usrail::cell {
    # folders searched for cells after the repository's cells/ (the tests add their
    # small fixture cells here)
    variable extra_dirs {}
}

proc usrail::cell::roots {} {
    variable extra_dirs
    return [concat [list [file join $usrail::root cells]] $extra_dirs]
}

# A cell is a folder holding cell.tcl; the first root that has it wins.
proc usrail::cell::dir {cell} {
    foreach root [roots] {
        if {[file exists [file join $root $cell cell.tcl]]} { return [file join $root $cell] }
    }
    return [file join $usrail::root cells $cell]
}

proc usrail::cell::known {} {
    set names {}
    foreach root [roots] {
        foreach f [glob -nocomplain -directory $root */cell.tcl] {
            lappend names [file tail [file dirname $f]]
        }
    }
    return [lsort -unique $names]
}

# Returns {name CELL ports {..} params {NAME VALUE ..} faults {NAME {catcher C expect E} ..}
#          wires {ROW {port P gate G} ..}}.
# overrides {NAME VALUE ..} win over the cell file's values (a sweep point); a value the
# file derives from another (`param discharge_nf [expr {[param discharge_w] / ...}]`)
# follows the override.
proc usrail::cell::load {cell {overrides {}}} {
    if {![regexp {^[A-Za-z0-9_]+$} $cell] || $cell ni [known]} {
        usrail::fail "unknown cell '$cell' (known: [join [known] {, }])"
    }
    variable parsed [dict create name $cell ports {} params {} faults {} wires {}]
    variable forced $overrides
    set interp [interp create -safe]
    interp alias $interp ports {} usrail::cell::declare ports
    interp alias $interp param {} usrail::cell::param
    interp alias $interp fault {} usrail::cell::fault
    interp alias $interp wire {} usrail::cell::wire
    set file [file join [dir $cell] cell.tcl]
    try {
        $interp eval [usrail::read_text $file]
    } on error {msg} {
        usrail::fail "cell file $file: $msg"
    } finally {
        interp delete $interp
    }
    foreach name [dict keys $overrides] {
        if {![dict exists $parsed params $name]} {
            usrail::fail "cell $cell has no parameter '$name' (known: [join [dict keys [dict get $parsed params]] {, }])"
        }
    }
    return $parsed
}

# `param NAME` reads a value declared before; `param NAME VALUE` declares one.
proc usrail::cell::param {name args} {
    variable parsed
    variable forced
    switch [llength $args] {
        0 {
            if {![dict exists $parsed params $name]} { error "param $name read before it is declared" }
            return [dict get $parsed params $name]
        }
        1 {
            set value [expr {[dict exists $forced $name] ? [dict get $forced $name] : [lindex $args 0]}]
            dict set parsed params $name $value
            return $value
        }
    }
    error "'param' takes NAME ?VALUE?"
}

# `wire ROW PORT GATE`: the wiring-resistance figure ROW (see lib/usrail/wire.tcl).
proc usrail::cell::wire {row port gate} {
    variable parsed
    dict set parsed wires $row [dict create port $port gate $gate]
}

# `fault NAME CATCHER ?EXPECT?`: a fault switch of the layout script and what must catch
# it: a sign-off check (drc: EXPECT is the rule id DRC must name at the planted place;
# lvs: EXPECT is the schematic device that must carry the property error; guardring)
# or a simulated spec row, which the extracted fault must fail on a measured figure.
proc usrail::cell::fault {name catcher {expect ""}} {
    variable parsed
    if {$catcher in {drc lvs} && $expect eq ""} {
        error "fault $name: a $catcher catcher needs what it must name (drc: rule id, lvs: device)"
    }
    dict set parsed faults $name [dict create catcher $catcher expect $expect]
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
# Every MOS instance gets its diffusion geometry (see sd_geometry) unless written.
proc usrail::cell::schematic {info {dir ""}} {
    set cell [dict get $info name]
    set text [schematic_text $info]
    if {$dir eq ""} { set dir [usrail::build_dir $cell netlist] }
    set out [file join $dir $cell.spice]
    usrail::write_text $out $text
    return $out
}

proc usrail::cell::schematic_text {info} {
    set cell [dict get $info name]
    set template [file join [dir $cell] netlist $cell.spice]
    if {![file readable $template]} { usrail::fail "cell $cell has no netlist $template" }
    set map {}
    dict for {name value} [dict get $info params] { lappend map @$name@ $value }
    set text [string map $map [usrail::read_text $template]]
    if {[regexp {@[A-Za-z0-9_]+@} $text left]} {
        usrail::fail "netlist $template: no cell parameter for $left"
    }
    return [sd_geometry $text]
}

namespace eval usrail::cell {
    # Length of a contacted source/drain diffusion (um): the kit's xschem symbols use
    # 0.29 (Magic's generator draws 0.30 between gates, shared by two fingers).
    variable sd_length 0.29
}

# Without AD/AS/PD/PS a MOS has no junction capacitance and no junction leakage, and
# the schematic view would be the optimistic one. Fingers alternate drain and source:
# int((nf+1)/2) drain and int((nf+2)/2) source strips, each W/nf wide.
proc usrail::cell::sd_geometry {text} {
    variable sd_length
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^[Xx]\S*\s.*\msky130_fd_pr__[np]fet_\w+} $line] && ![regexp {\mad=} $line]} {
            if {![regexp {\mw=([0-9.eE+-]+)} $line -> w]} {
                usrail::fail "netlist line without w=: $line"
            }
            set nf 1
            regexp {\mnf=([0-9]+)} $line -> nf
            set wf [expr {double($w) / $nf}]
            set nd [expr {($nf + 1) / 2}]
            set ns [expr {($nf + 2) / 2}]
            append line [format " ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
                [expr {$nd * $wf * $sd_length}] [expr {$ns * $wf * $sd_length}] \
                [expr {2 * $nd * ($wf + $sd_length)}] [expr {2 * $ns * ($wf + $sd_length)}]]
        }
        lappend out $line
    }
    return [join $out \n]
}

# The extracted view's netlist at a corner: the RC extraction `pex` left in the
# corner's extraction style.
proc usrail::cell::extracted_netlist {info corner} {
    set pex [pex_netlist [dict get $info name] [dict get $corner rcx]]
    if {![file exists $pex]} {
        usrail::fail "no extracted netlist $pex: run 'usrail pex [dict get $info name]' first"
    }
    return $pex
}

proc usrail::cell::pex_netlist {cell rcx} {
    return [usrail::build_dir $cell pex $rcx $cell.pex.spice]
}

proc usrail::cell::benches {cell} {
    return [lsort [lmap f [glob -nocomplain -directory [file join [dir $cell] bench] *.spice] {
        file rootname [file tail $f]
    }]]
}
