# A cell's own description (cells/FOLDER/cell.tcl) and the views built from it.
#
# A folder is one design. It is one cell, named as the folder, or several variants of
# one design (`variant NAME PARAM VALUE ...` in its cell.tcl): each variant is a cell of
# its own (its build folder, subcircuit, GDS, sign-off and rows), drawn from the
# folder's one netlist template, layout script and benches with its parameters set.

namespace eval usrail::cell {
    # folders searched for cells after the repository's cells/ (the tests add their
    # small fixture cells here)
    variable extra_dirs {}
    # cell name -> {folder PATH variant {PARAM VALUE ...}}, per set of roots
    variable catalogued {}
}

proc usrail::cell::roots {} {
    variable extra_dirs
    return [concat [list [file join $usrail::root cells]] $extra_dirs]
}

# Every cell of every root: the folders, and the variants their cell.tcl declare; the
# first root that has a name wins.
proc usrail::cell::catalogue {} {
    variable catalogued
    set roots [roots]
    if {[dict exists $catalogued $roots]} { return [dict get $catalogued $roots] }
    set cells {}
    foreach root $roots {
        foreach f [lsort [glob -nocomplain -directory $root */cell.tcl]] {
            set folder [file dirname $f]
            set variants [dict get [evaluate $folder [file tail $folder] {}] variants]
            if {![dict size $variants]} { set variants [dict create [file tail $folder] {}] }
            dict for {name params} $variants {
                if {![dict exists $cells $name]} {
                    dict set cells $name [dict create folder $folder variant $params]
                }
            }
        }
    }
    dict set catalogued $roots $cells
    return $cells
}

proc usrail::cell::known {} {
    return [lsort [dict keys [catalogue]]]
}

# The cells a folder holds (its variants, or the folder itself); {} for no such folder.
proc usrail::cell::of_folder {name} {
    return [lsort [dict keys [dict filter [catalogue] script {cell c} {
        expr {[file tail [dict get $c folder]] eq $name}
    }]]]
}

proc usrail::cell::dir {cell} {
    set cells [catalogue]
    if {[dict exists $cells $cell]} { return [dict get $cells $cell folder] }
    return [file join $usrail::root cells $cell]
}

# Returns {name CELL folder FOLDER ports {..} params {NAME VALUE ..}
#          faults {NAME {catcher C expect E} ..} wires {ROW {port P gate G} ..}}.
# The variant's parameters, then overrides {NAME VALUE ..} (a sweep point), win over the
# cell file's values; a value the file derives from another (`param discharge_nf
# [expr {[param discharge_w] / ...}]`) follows them. `cell` is the cell's own name, the
# subcircuit and top layout cell the templates draw (@cell@).
proc usrail::cell::load {cell {overrides {}}} {
    if {![regexp {^[A-Za-z0-9_]+$} $cell] || $cell ni [known]} {
        usrail::fail "unknown cell '$cell' (known: [join [known] {, }])"
    }
    if {[dict exists $overrides cell]} { usrail::fail "cell $cell: 'cell' is its name, not a parameter to change" }
    set c [dict get [catalogue] $cell]
    set parsed [evaluate [dict get $c folder] $cell [dict merge [dict get $c variant] $overrides]]
    foreach name [dict keys [dict merge [dict get $c variant] $overrides]] {
        if {![dict exists $parsed params $name]} {
            usrail::fail "cell $cell has no parameter '$name' (known: [join [dict keys [dict get $parsed params]] {, }])"
        }
    }
    dict set parsed params cell $cell
    return [dict merge [dict remove $parsed variants] [dict create folder [file tail [dict get $c folder]]]]
}

# Runs a folder's cell.tcl in a safe interpreter: only its declarations exist there.
proc usrail::cell::evaluate {folder name forced_params} {
    variable parsed [dict create name $name ports {} params {} faults {} wires {} variants {}]
    variable forced $forced_params
    set interp [interp create -safe]
    foreach cmd {ports param fault wire variant} {
        interp alias $interp $cmd {} usrail::cell::declare_$cmd
    }
    set file [file join $folder cell.tcl]
    try {
        $interp eval [usrail::read_text $file]
    } on error {msg} {
        usrail::fail "cell file $file: $msg"
    } finally {
        interp delete $interp
    }
    return $parsed
}

proc usrail::cell::declare_ports {args} {
    variable parsed
    dict set parsed ports $args
}

# `variant NAME PARAM VALUE ...`: a cell of this folder with those parameters set.
proc usrail::cell::declare_variant {name args} {
    variable parsed
    if {![regexp {^[A-Za-z0-9_]+$} $name]} { error "variant '$name': a cell name is letters, digits and _" }
    if {[llength $args] % 2} { error "variant $name: expected PARAM VALUE pairs" }
    if {[dict exists $parsed variants $name]} { error "variant $name declared twice" }
    dict set parsed variants $name $args
}

# `param NAME` reads a value declared before; `param NAME VALUE` declares one.
proc usrail::cell::declare_param {name args} {
    variable parsed
    variable forced
    switch [llength $args] {
        0 {
            if {![dict exists $parsed params $name]} { error "param $name read before it is declared" }
            return [dict get $parsed params $name]
        }
        1 {
            if {$name eq "cell"} { error "'cell' is the cell's name, set by usrail, not a parameter" }
            set value [expr {[dict exists $forced $name] ? [dict get $forced $name] : [lindex $args 0]}]
            dict set parsed params $name $value
            return $value
        }
    }
    error "'param' takes NAME ?VALUE?"
}

# `wire ROW PORT GATE`: the wiring-resistance figure ROW (see lib/usrail/wire.tcl).
proc usrail::cell::declare_wire {row port gate} {
    variable parsed
    dict set parsed wires $row [dict create port $port gate $gate]
}

# `fault NAME CATCHER ?EXPECT?`: a fault switch of the layout script and what must catch
# it: a sign-off check (drc: EXPECT is the rule id DRC must name at the planted place;
# lvs: EXPECT is the schematic device that must carry the property error; guardring)
# or a spec row of the same cell, which the extracted fault must fail on a measured
# figure (a simulated row, or the detector-capacitor figure of `momcap`).
proc usrail::cell::declare_fault {name catcher {expect ""}} {
    variable parsed
    if {$catcher in {drc lvs} && $expect eq ""} {
        error "fault $name: a $catcher catcher needs what it must name (drc: rule id, lvs: device)"
    }
    dict set parsed faults $name [dict create catcher $catcher expect $expect]
}

# The transistor netlist with the cell parameters substituted (@NAME@, @cell@ the cell's
# name) and its directives applied; every MOS instance gets its diffusion geometry (see
# sd_geometry) unless written. purpose: sim (the schematic view simulated) or lvs (the
# schematic LVS compares the layout with).
proc usrail::cell::schematic {info {dir ""} {purpose sim}} {
    set cell [dict get $info name]
    if {$dir eq ""} { set dir [usrail::build_dir $cell netlist] }
    set out [file join $dir [expr {$purpose eq "lvs" ? "$cell.schematic_lvs.spice" : "$cell.spice"}]]
    usrail::write_text $out [schematic_text $info $purpose]
    return $out
}

proc usrail::cell::template {info} {
    set template [file join [dir [dict get $info name]] netlist [dict get $info folder].spice]
    if {![file readable $template]} { usrail::fail "cell [dict get $info name] has no netlist $template" }
    return $template
}

proc usrail::cell::schematic_text {info {purpose sim}} {
    set template [template $info]
    set map {}
    dict for {name value} [dict get $info params] { lappend map @$name@ $value }
    set text [string map $map [usrail::read_text $template]]
    if {[regexp {@[A-Za-z0-9_]+@} $text left]} {
        usrail::fail "netlist $template: no cell parameter for $left"
    }
    return [sd_geometry [directives $text [dict get $info params] $purpose $template]]
}

# Template directives, lines starting with "*@" (each block closed by "*@end"):
#   *@if PARAM VALUE ...      the lines kept only when the cell parameter is one of VALUEs
#   *@wiring                  a drawn structure Magic extracts as the metal of its nets (a
#                             MOM finger cap): its model is simulated, and left out of the
#                             LVS schematic, where the layout shows no device either
#   *@block NAME PORT ...     lines kept in place and also given as a subcircuit of their
#                             own, CELL_NAME PORT ..., after the netlist (a bench can then
#                             drive that part alone: the detector capacitor)
proc usrail::cell::directives {text params purpose template} {
    set out {}
    set blocks {}
    set stack {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {![regexp {^\*@(\S+)\s*(.*?)\s*$} $line -> word rest]} {
            if {[keeping $stack]} {
                lappend out $line
                foreach b [lsearch -all -inline -index 0 $stack block] {
                    dict set blocks [lindex $b 1] lines [concat [dict get $blocks [lindex $b 1] lines] [list $line]]
                }
            }
            continue
        }
        switch -- $word {
            if {
                set values [lassign $rest name]
                if {![dict exists $params $name] || ![llength $values]} {
                    usrail::fail "netlist $template line $n: '*@if PARAM VALUE ...' needs a cell parameter and values"
                }
                lappend stack [list if [expr {[dict get $params $name] in $values}]]
            }
            wiring { lappend stack [list if [expr {$purpose ne "lvs"}]] }
            block {
                if {[llength $rest] < 2} {
                    usrail::fail "netlist $template line $n: '*@block NAME PORT ...' needs a name and ports"
                }
                if {[keeping $stack]} { dict set blocks [lindex $rest 0] [dict create ports [lrange $rest 1 end] lines {}] }
                lappend stack [list block [lindex $rest 0]]
            }
            end {
                if {![llength $stack]} { usrail::fail "netlist $template line $n: '*@end' closes nothing" }
                set stack [lrange $stack 0 end-1]
            }
            default { usrail::fail "netlist $template line $n: unknown directive '*@$word' (if, wiring, block, end)" }
        }
    }
    if {[llength $stack]} { usrail::fail "netlist $template: a '*@[lindex $stack end 0]' is not closed by '*@end'" }
    if {$purpose ne "lvs"} {
        set cell [dict get $params cell]
        dict for {name b} $blocks {
            lappend out "" ".subckt ${cell}_$name [dict get $b ports]" {*}[dict get $b lines] ".ends ${cell}_$name"
        }
    }
    return [join $out \n]
}

# Whether lines under the open directives are kept: an *@if (or *@wiring) that does not
# hold drops them; a block keeps what its enclosing directives keep.
proc usrail::cell::keeping {stack} {
    foreach d $stack {
        if {[lindex $d 0] eq "if" && ![lindex $d 1]} { return 0 }
    }
    return 1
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
