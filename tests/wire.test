# The wiring resistance from a port to a device's terminals, on a small netlist whose
# answer is known by hand.

proc wire_case {port gate} {
    set dir [file join [tcltest::temporaryDirectory] wire_$port$gate]
    return [usrail::wire::resistance [case pex wire_small.pex.spice] $port $gate $dir]
}

test wire-1 {VDD to both VG-gated drains: 1 + 2||2 = 2 Ohm; the A-gated branch is not a terminal} -body {
    set r [wire_case VDD VG]
    list [format %.6f [dict get $r ohms]] [dict get $r terminals]
} -result {2.000000 2}

test wire-2 {VSS to both sources: 0.3||0.3 = 0.15 Ohm} -body {
    format %.6f [dict get [wire_case VSS VG] ohms]
} -result 0.150000

test wire-3 {a gate net no device has is a one-line error} -body {
    catch {wire_case VDD NOPE} msg
    set msg
} -result {usrail: wire: no source/drain of a MOS gated by NOPE lies on net VDD}

test wire-4 {a netlist without resistors (no RC extraction) is refused} -body {
    catch {usrail::wire::deck "X0 VDD G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n" VDD G} msg
    set msg
} -result {usrail: wire: the port VDD has no extracted resistor (no RC extraction?)}

test wire-5 {a diode-connected bleed on the gate net (drain and gate on VG, source on VSS) is no terminal of the VSS figure} -body {
    set text [case_text pex wire_small.pex.spice]
    # the bleed's source sits on a VSS node of its own, far from the port (1 kOhm)
    set text [string map [list "\n.ends" "\nXB VG.t1 VG.t1 VSS.tb VSS.t9 sky130_fd_pr__nfet_01v8 w=0.42 l=4\nRB VSS.tb VSS 1000\n.ends"] $text]
    set dir [scratch wire bleed]
    usrail::write_text [file join $dir bleed.pex.spice] $text
    set r [usrail::wire::resistance [file join $dir bleed.pex.spice] VSS VG [file join $dir run]]
    list [format %.6f [dict get $r ohms]] [dict get $r terminals]
} -result {0.150000 2}
