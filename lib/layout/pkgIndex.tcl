# Layout primitives and the sky130A rule table, for batch Magic scripts:
#   lappend auto_path LIB/layout; package require layout
package ifneeded layout 1.0 [list apply {{dir} {
    source [file join $dir sky130_rules.tcl]
    source [file join $dir primitives.tcl]
    source [file join $dir momcap.tcl]
}} $dir]
