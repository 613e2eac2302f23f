* bench_leakage -- standby current drawn from VDD at the supply voltage (DC)
* usrail measures: i_supply
* setup.spice (written by usrail per run) loads the corner, temperature and the DUT view.
.include setup.spice
* ngspice's default gmin (1e-12 S) shunts every junction: over the extracted netlist's
* hundreds of nodes that is about 0.5 nA at 1.2 V, all of the -40 C figure. 1e-15 S
* leaves the devices' own current (checked to converge at every corner, both views).
.option gmin=1e-15

Xdut vdd 0 @cell@
Vdd  vdd 0 dc @vdd@

.control
set num_threads=1
op
* total current out of the supply into the clamp, all paths included
let i_supply = -i(vdd)
print i_supply
.endc
.end
