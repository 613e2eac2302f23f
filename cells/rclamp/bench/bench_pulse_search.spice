* bench_pulse_search -- the largest pulse the clamp holds for its whole length
* usrail measures: i_pulse_max
* Unpowered rail (uic). Current into VDD rising 0 -> A in @esd_rise@, decaying with
* @esd_decay@, for amplitudes A of the spec's list (@amp_list@ A, smallest first), one
* transient each in this one deck (A set by `alter` of a DC source the pulse is scaled
* by); an amplitude fails when the rail passes @vrail_max@ V (the binding peak-rail
* limit) within @pulse_win@ (the pulse down to a few mA). The figure is the last
* amplitude of the list that passed before the first that failed; 0 if even the smallest
* failed. The search starts at the row's target, @amp_from@ A (the list's first entry not
* below it), not at the list's start: the rail's peak rises with the amplitude, so the
* entries below a passing start pass too and need no run. From the start it goes up the
* list and stops at the first failure; if the start itself fails it goes down the list
* and stops at the first pass, the same figure the full search gives.
.include setup.spice

Xdut  vdd 0 @cell@
Vamp  amp 0 dc @esd_peak@
Besd  0 vdd i = v(amp) * ((time < @esd_rise@) ? time/@esd_rise@ : exp(-(time-@esd_rise@)/@esd_decay@))

.control
set num_threads=1
* the failure level itself is the guard: once the rail passes it this amplitude has
* failed, and it stops short of the devices' runaway (about 3.8 V) that stalls a transient
stop when v(vdd) > @vrail_max@
* a bound by count, not by time: each transient that crawls on at ever smaller steps
* stops here and is reported as unfinished (no figure)
stop after @max_steps@
* said to the tool: a transient that ends short of its window (the guard, or the step
* bound of a transient that crawls near the devices' runaway) is that amplitude's failure
echo usrail search: a transient stopped short of its window is a failure of its value
compose amps values @amp_list@
let n_amps = length(amps)
let i_pulse_max = 0
* the start: the first amplitude of the list not below @amp_from@ A
let k0 = 0
while k0 lt n_amps
  let a_try = amps[k0]
  if a_try ge @amp_from@
    break
  end
  let k0 = k0 + 1
end
let k = k0
* up the list from the start, until the first failure
while k lt n_amps
  let a_now = amps[k]
  alter vamp dc = $&a_now
* 1 ns steps at most, kept: the pulse's corner at @esd_rise@ is no breakpoint (a B
* source), so the early peak, the one that decides, is sampled by this limit. 2 ns was
* measured and is not taken: it lowered the early peak 0.7 % and moved a figure (ss85,
* schematic: 3 A 3.614 V, a failure, at 1 ns; 3.589 V, a pass, at 2 ns), while the
* extracted ssm40 and sf85 kept 2 A (peaks within 0.5 %). The window stays @pulse_win@:
* the clamp lets go inside it (sf85 extracted, 1 A: the gate under 0.6 V after 900 ns,
* the pulse still 2.6 mA), and the rail rising after a let-go is what this search is
* there to catch; a shorter window would end before it
  tran 1n @pulse_win@ 0 1n uic
  let t_last = time[length(time)-1]
  meas tran v_rail max v(vdd)
  echo usrail search: amplitude $&a_now rail peak $&v_rail until $&t_last
  if t_last lt @pulse_win@
    echo usrail search: stopped at the first failure, amplitude $&a_now
    break
  end
  let i_pulse_max = a_now
  let k = k + 1
end
* the start failed: down the list, until the first pass (the last that passes below the
* failures); none passing leaves the figure at 0
if k eq k0
  let k = k0 - 1
  while k ge 0
    let a_now = amps[k]
    alter vamp dc = $&a_now
    tran 1n @pulse_win@ 0 1n uic
    let t_last = time[length(time)-1]
    meas tran v_rail max v(vdd)
    echo usrail search: amplitude $&a_now rail peak $&v_rail until $&t_last
    if t_last ge @pulse_win@
      echo usrail search: first pass below the start, amplitude $&a_now
      let i_pulse_max = a_now
      break
    end
    let k = k - 1
  end
end
if i_pulse_max eq 0
  echo usrail note i_pulse_max: no amplitude of the list passed, not even the smallest
end
if k eq n_amps
  echo usrail note i_pulse_max: lower bound: every amplitude of the list passed
end
if k lt n_amps
  if i_pulse_max gt 0
    echo usrail note i_pulse_max: the next amplitude of the list failed
  end
end
print i_pulse_max
.endc
.end
