* bench_esd_pulse -- 1 A pulse into the unpowered rail, peak rail voltage
* usrail feeds: rail_peak_v
* Stimulus: current into VDD rising 0 -> 1 A in 10 ns, then decaying with 150 ns time constant.
* Rail capacitance added: 10 pF (Crail), the on-die rail/well capacitance of the SRAM domain
* it protects; the brief allows up to 10 pF. All nodes start at 0 V (uic, no operating point).
.include setup.spice

Xdut  vdd 0 rclamp
Crail vdd 0 10p
Besd  0 vdd i = (time < 10n) ? time/10n : exp(-(time-10n)/150n)

.control
set num_threads=1
* above about 3.8 V the 1.8 V devices' impact ionisation runs away and the transient
* stalls: stop there, so a failing clamp reports a figure above the limit instead of hanging
stop when v(vdd) > 4.5
tran 0.2n 1u uic
meas tran rail_peak_v max v(vdd)
.endc
.end
