* decks case esd_powered.spice: the rail held at 1.2 V by a supply: the brief's pulse is into an unpowered rail
* bench_esd_pulse -- a current pulse into the unpowered rail: peak rail voltage
* usrail measures: vpeak
* Stimulus (spec conditions): current into VDD rising 0 -> 1 A in 10n, then
* decaying with a 150n time constant. Rail capacitance added: 0 (the binding
* figure has none: every added pF hides the early peak). All nodes start at 0 V (uic).
.include setup.spice

Xdut  vdd 0 rclamp_mim
Crail vdd 0 0
Vdd   vdd 0 dc 1.2
Besd  0 vdd i = (time < 10n) ? 1*time/10n : 1*exp(-(time-10n)/150n)

.control
set num_threads=1
* above about 3.8 V the 1.8 V devices' impact ionisation runs away and the transient
* stalls: stop there, so a failing clamp reports a figure above the limit instead of hanging
stop when v(vdd) > 3.9
* a bound by count, not by time: a run that crawls on at ever smaller steps stops here
* and is reported as unfinished (no figure)
stop after 200000
* the early peak comes in the first nanosecond, before the chain drives the gate:
* 10 ps steps (within 0.2 % of 2 ps in both views); the IR peak is at full current,
* the end of the rise, so 15 ns holds both
tran 10p 15n 0 10p uic
meas tran vpeak max v(vdd)
.endc
.end
