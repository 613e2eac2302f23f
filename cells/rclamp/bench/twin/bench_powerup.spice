* twin/bench_powerup -- twin of bench_powerup (i_peak): peak clamp current during the
* power-up ramp, formulated another way
* usrail measures: i_peak_twin
* How it differs from the sign-off bench:
*  - the ramp is a behavioural voltage, @vdd@ * min(t/@ramp@, 1), not a PWL source: no
*    breakpoint is set at the ramp's end, where the peak comes;
*  - the current is read on the other side of the cell, as it returns through a 0 V
*    ammeter in VSS, not as the supply's own branch current (so its sign is the other
*    convention too);
*  - the peak is the vector maximum (vecmax) of that waveform, not a .meas;
*  - 2 ns steps to 1.5 us instead of 5 ns steps to 3 us.
* The detector's charging current C dV/dt is part of both figures: both are the whole
* current the cell passes from VDD to VSS.
.include setup.spice

Xdut vdd vss @cell@
Vret vss 0 dc 0
Bdd  vdd 0 v = @vdd@ * min(time / @ramp@, 1)

.control
set num_threads=1
stop after @max_steps@
tran 2n 1.5u
let i_ret = i(vret)
let i_peak_twin = vecmax(i_ret)
print i_peak_twin
.endc
.end
