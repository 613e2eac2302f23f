* bench_release -- a pulse on the POWERED rail: does the clamp let go afterwards?
* usrail measures: i_release t_brownout
* The rail is up at @vdd@ from a supply behind @rsup@ Ohm (the on-chip grid and package a
* real SRAM domain sits behind: a stiff source would hide a brown-out). Current into VDD
* rises 0 -> @esd_peak@ A in @esd_rise@ and decays with @esd_decay@ on top of it, from the
* powered standby state (a DC operating point, no uic). Figures:
*   i_release   the current the clamp cell draws @release_t@ after the pulse's peak, read
*               by a 0 V source in series with its VDD port (not from the supply: through
*               the 10 Ohm supply a clamp back in standby is a difference of microvolts),
*               so a clamp back in standby reads its leakage and a latched-on clamp its
*               on-current
*   t_brownout  how long the rail is held below @brown_v@ V, integrated over the run (0 to
*               twice the release time after the peak): a duration, never a failed .meas
.include setup.spice

Vcell vdd vcell dc 0
Xdut vcell 0 @cell@
Vsup vsup 0 dc @vdd@
Rsup vsup vdd @rsup@
Besd  0 vdd i = (time < @esd_rise@) ? @esd_peak@*time/@esd_rise@ : @esd_peak@*exp(-(time-@esd_rise@)/@esd_decay@)
* Gear integration: once the clamp lets go, i(vcell) is the charging current of the cell's
* few pF with the rail settled, and the trapezoidal rule rings on it from step to step at
* 5 ns (measured, schematic tt27 back in standby: samples alternating +-90 uA around 1.5 us,
* i_release 28.6 uA where the mean over 1.9-2.1 us is -13 nA); gear damps that ringing
* and reads -14 nA at the release time, the cell's leakage. A latched clamp reads the same
* tens of mA either way.
.option method=gear

.control
set num_threads=1
* a clamp that lets go while the pulse still flows sends the rail into the 1.8 V
* devices' impact-ionisation runaway (above about 3.8 V): stop there, a lower bound
stop when v(vdd) > @stop_v@
* a bound by count, not by time: a run that crawls on at ever smaller steps stops here
* and is reported as unfinished (no figure)
stop after @max_steps@
let t_rel = @esd_rise@ + @release_t@
let t_end = @esd_rise@ + 2*@release_t@
* 5 ns steps: a brown-out of microseconds and a current settled for microseconds; the
* early peak of the pulse is bench_esd_pulse's (10 ps steps). Kept: coarser steps move
* this bench's outcome, not only its figures (extracted, ssm40: at 10 ns the run went into
* its 3.9 V guard at 205 ns, 0.61 mA*, where 5 ns latches on at 52.5 mA; at sf85, back in
* standby, the supply's current read -2.1 uA at 5 ns, -46 uA at 10 ns, +372 uA at 20 ns:
* a difference of microvolts across 10 Ohm, hence the series 0 V source for i_release)
tran 5n $&t_end
let t_last = time[length(time)-1]
let i_clamp = i(vcell)
let rail_low = v(vdd) lt @brown_v@
meas tran t_brownout integ rail_low from=0 to=$&t_last
meas tran vpeak_powered max v(vdd)
if t_last lt t_rel
* stopped by the guard before the release time: the current at the stop (the pulse's,
* into a rail in runaway) stands for it, marked as the guard's lower bound
  let i_release = i_clamp[length(i_clamp)-1]
  print i_release
  echo usrail note i_release: lower bound: stopped by its runaway guard before the release time; the clamp current at the stop
else
  meas tran i_release find i_clamp at=$&t_rel
end
if v(vdd)[length(time)-1] lt @brown_v@
  echo usrail note t_brownout: lower bound: the rail is still below @brown_v@ V at the end of the run (the clamp has not let go)
end
.endc
.end
