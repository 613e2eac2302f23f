* twin/wire_r -- twin of the wiring figures wire_r_vdd and wire_r_vss (lib/usrail/wire.tcl)
* usrail measures: wire_r_twin
* How it differs from usrail's wire step: wire.tcl cuts the port's resistors out of the
* nominal RC extraction, ties the terminals of the devices gated by the named gate net
* together, forces 1 A into the port and reads the port's voltage. Here
*  - wiring.spice (written by tests/xcheck.test) keeps every resistor of the extraction,
*    of every net, and drops every device and capacitor; ngspice finds what is connected;
*  - the discharge device is found by its channel, not by its gate: every MOS finger
*    with one terminal on VDD and the other on VSS; its terminal on the port's net is
*    tied by a 0 V source to one node, usrail_tie;
*  - the port is grounded and the 1 A goes in at the tied terminals, the other way
*    round; the figure is the tie's voltage, and the port's ammeter must carry the 1 A.
* Nets that float at DC (the other rail, the signals) get rshunt's 1 TOhm to ground: at
* 0.1 V that leaks under 1e-9 of the 1 A.
.include wiring.spice
.option rshunt=1e12

Vport @port@ 0 dc 0
Iin   0 usrail_tie dc 1

.control
set num_threads=1
op
let wire_r_twin = v(usrail_tie)
let i_port = i(vport)
print wire_r_twin
print i_port
.endc
.end
