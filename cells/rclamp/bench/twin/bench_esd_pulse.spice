* twin/bench_esd_pulse -- twin of bench_esd_pulse (vpeak): peak rail voltage of the
* unpowered clamp under the spec's current pulse, formulated another way
* usrail measures: vpeak_twin
* How it differs from the sign-off bench:
*  - the pulse is two independent sources instead of one behavioural expression: a PWL
*    ramp 0 -> @esd_peak@ A in @esd_rise@ that then holds, and an EXP source that, from
*    @esd_rise@ on, takes (1 - exp(-(t - @esd_rise@)/@esd_decay@)) of it back out of the
*    rail; their sum is the same pulse, and a swapped sign or edge in either shows;
*  - the clamp's VSS returns through a 0 V ammeter, and the figure is the rail-to-VSS
*    voltage across the cell;
*  - the peak is the vector maximum (vecmax) of the whole waveform, not a .meas;
*  - 20 ps steps instead of 10 ps (the sign-off checked 10 ps against 2 ps).
* The rail capacitance (@crail@) and the runaway guard (@stop_v@) are the spec's.
.include setup.spice

Xdut   vdd vss @cell@
Vret   vss 0 dc 0
Crail  vdd vss @crail@
Irise  0 vdd pwl(0 0 @esd_rise@ @esd_peak@)
Idecay vdd 0 exp(0 @esd_peak@ @esd_rise@ @esd_decay@ 1 1)

.control
set num_threads=1
stop when v(vdd) > @stop_v@
stop after @max_steps@
tran 20p 15n 0 20p uic
let vrail = v(vdd) - v(vss)
let vpeak_twin = vecmax(vrail)
print vpeak_twin
* the return current reaches the spec's peak: the pulse arrived in full and in the right sense
let iret_max = vecmax(i(vret))
print iret_max
.endc
.end
