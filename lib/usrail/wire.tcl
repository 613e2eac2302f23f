# Wiring resistance from a port to a device's terminals, from the RC-extracted netlist.
# A cell declares `wire ROW PORT GATE`: the figure ROW is the resistance from PORT to
# every source/drain terminal on PORT's net of the MOS devices gated by net GATE, all
# tied together. A device with a source or drain on GATE itself (a diode-connected bleed
# of the gate) is not one of them: it switches nothing between the rails. The resistors
# of PORT's net that connect the two are cut out into a deck, the terminals tied by 0 V
# sources, 1 A forced through, and ngspice (no models) solves it; V(PORT) in volts is the
# resistance in ohms.

namespace eval usrail::wire {}

proc usrail::wire::on_net {node net} {
    return [expr {$node eq $net || [string match $net.* $node]}]
}

# Resistors {NAME A B OHMS ...} and MOS terminals {D G S B} of a flat extracted netlist.
proc usrail::wire::read_netlist {text} {
    regsub -all {\n\+} $text { } text
    set resistors {}
    set mos {}
    foreach line [split $text \n] {
        if {[regexp {^([Rr]\S*)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)} $line -> name a b ohms]} {
            lappend resistors [list $name $a $b $ohms]
        } elseif {[regexp {^[Xx]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__[np]fet_} $line -> d g s b]} {
            lappend mos [list $d $g $s $b]
        }
    }
    return [dict create resistors $resistors mos $mos]
}

# The deck as text, or an error when the device or the port is not found.
proc usrail::wire::deck {text port gate} {
    set n [read_netlist $text]
    set terminals {}
    foreach m [dict get $n mos] {
        lassign $m d g s
        if {![on_net $g $gate] || [on_net $d $gate] || [on_net $s $gate]} { continue }
        foreach t [list $d $s] { if {[on_net $t $port]} { lappend terminals $t } }
    }
    set terminals [lsort -unique $terminals]
    if {![llength $terminals]} {
        usrail::fail "wire: no source/drain of a MOS gated by $gate lies on net $port"
    }
    # Keep the port's connected part: resistors reachable from the port or a terminal.
    set adj {}
    foreach r [dict get $n resistors] {
        lassign $r name a b
        if {[on_net $a $port] && [on_net $b $port]} {
            dict lappend adj $a $r
            dict lappend adj $b $r
        }
    }
    if {![dict exists $adj $port]} {
        usrail::fail "wire: the port $port has no extracted resistor (no RC extraction?)"
    }
    set seen [dict create]
    set queue [list $port {*}$terminals]
    set keep [dict create]
    while {[llength $queue]} {
        set queue [lassign $queue node]
        if {[dict exists $seen $node]} { continue }
        dict set seen $node 1
        if {![dict exists $adj $node]} { continue }
        foreach r [dict get $adj $node] {
            dict set keep [lindex $r 0] $r
            foreach other [lrange $r 1 2] { if {![dict exists $seen $other]} { lappend queue $other } }
        }
    }
    set lines [list "* wiring resistance $port -> terminals of devices gated by $gate"]
    dict for {name r} $keep {
        lassign $r name a b ohms
        lappend lines "$name $a $b $ohms"
    }
    set i 0
    foreach t $terminals { lappend lines "Vtie[incr i] $t usrail_dev 0" }
    lappend lines "Vgnd usrail_dev 0 0" "Iforce usrail_dev $port 1" \
        ".control" "op" "let wire_r = v($port)" "print wire_r" ".endc" ".end"
    return [dict create text [join $lines \n]\n terminals [llength $terminals] resistors [dict size $keep]]
}

# Runs the deck in dir; returns {ohms R terminals N resistors M}.
proc usrail::wire::resistance {pex_netlist port gate dir} {
    usrail::fresh_dir $dir
    set d [deck [usrail::read_text $pex_netlist] $port $gate]
    usrail::write_text [file join $dir wire.spice] [dict get $d text]
    lassign [usrail::jobs::run_one "wire $port" $dir [list ngspice -b wire.spice]] code output
    set r [usrail::ngspice::parse $output wire_r]
    if {[llength [dict get $r problems]]} {
        usrail::fail "wire $port: [join [dict get $r problems] {; }] (see [file join $dir run.out])"
    }
    return [dict create ohms [dict get $r figures wire_r] terminals [dict get $d terminals] \
        resistors [dict get $d resistors]]
}
