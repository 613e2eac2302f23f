* twin/bench_leakage -- twin of bench_leakage (i_supply): standby current of the clamp at
* @vdd@, formulated another way
* usrail measures: i_dev_sum
* How it differs from the sign-off bench: the sign-off reads the supply's own branch
* current. Here every device terminal on the VDD net (each MOS drain, source or bulk, the
* detector resistor's head, the MIM plate) is fed through its own 0 V ammeter, written
* into the run's copy of the netlist (dut.spice) by tests/xcheck.test: Vtwin_am1 ...
* Vtwin_am@ammeters@, each from the net into the device. The figure is the sum of what
* the devices draw, accumulated one ammeter at a time after the operating point; the
* supply's current is not used. A leak that does not pass through a device (a stray
* path, a wrong port order, a current read with the wrong sign) shows as a difference.
* The cell netlist itself has no ammeter: they exist only in this run folder's copy.
.include setup.spice
* the same gmin as the sign-off: ngspice's default 1e-12 S would add about 0.5 nA of
* junction shunts on the extracted netlist (cells/rclamp/README.md)
.option gmin=1e-15

Xdut vdd 0 @cell@
Vdd  vdd 0 dc @vdd@

.control
set num_threads=1
op
let k = 1
let i_dev_sum = 0
while k le @ammeters@
  let i_dev_sum = i_dev_sum + i(v.xdut.vtwin_am$&k)
  let k = k + 1
end
print i_dev_sum
.endc
.end
