* bench_esd_pulse -- a current pulse into the unpowered rail: peak rail voltage
* usrail measures: vpeak
* Stimulus (spec conditions): current into VDD rising 0 -> @esd_peak@ A in @esd_rise@, then
* decaying with a @esd_decay@ time constant. Rail capacitance added: @crail@ (the binding
* figure has none: every added pF hides the early peak). All nodes start at 0 V (uic).
.include setup.spice

Xdut  vdd 0 @cell@
Crail vdd 0 @crail@
Besd  0 vdd i = (time < @esd_rise@) ? @esd_peak@*time/@esd_rise@ : @esd_peak@*exp(-(time-@esd_rise@)/@esd_decay@)

.control
set num_threads=1
* above about 3.8 V the 1.8 V devices' impact ionisation runs away and the transient
* stalls: stop there, so a failing clamp reports a figure above the limit instead of hanging
stop when v(vdd) > @stop_v@
* a bound by count, not by time: a run that crawls on at ever smaller steps stops here
* and is reported as unfinished (no figure)
stop after @max_steps@
* the early peak comes in the first nanosecond, before the chain drives the gate:
* 10 ps steps (within 0.2 % of 2 ps in both views); the IR peak is at full current,
* the end of the rise, so 15 ns holds both
tran 10p 15n 0 10p uic
meas tran vpeak max v(vdd)
.endc
.end
