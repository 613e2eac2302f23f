* bench_leakage of the test folder behdemo -- standby current at the supply voltage
* usrail measures: i_supply
.include setup.spice
Xdut vdd 0 @cell@
Vdd  vdd 0 dc @vdd@
.control
set num_threads=1
op
let i_supply = -i(vdd)
print i_supply
.endc
.end
