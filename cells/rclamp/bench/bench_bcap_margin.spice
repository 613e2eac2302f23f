* bench_bcap_margin -- how much capacitance B may gain to VSS before a power-up fires
* usrail measures: c_b_add_max
* bench_powerup's stimulus (VDD 0 -> @vdd@ in @ramp@) with a capacitor added from
* xdut.b (the chain's middle node inside the cell) to VSS, values of the spec's list
* (@cap_list@ F, smallest first), one transient each in this one deck (the capacitor set
* by `alter`); a value fails when the peak current reaches @powerup_imax@ A. The figure
* is the last added capacitance of the list that passed before the first that failed; 0
* if even the smallest failed. The search starts at the row's target, @cap_from@ F (the
* list's first value not below it), not at the list's start: more capacitance on B only
* delays B's rise more, so the values below a passing start pass too and need no run.
* From the start it goes up the list and stops at the first failure; if the start
* itself fails it goes down the list and stops at the first pass, the same figure the
* full search gives.
.include setup.spice

Xdut vdd 0 @cell@
Vdd  vdd 0 pwl(0 0 @ramp@ @vdd@)
Cadd xdut.b 0 1f

.control
set num_threads=1
* a bound by count, not by time: each transient that crawls on at ever smaller steps
* stops here and is reported as unfinished (no figure)
stop after @max_steps@
compose caps values @cap_list@
* 10 ns steps (as the ramp search's 1 us ramp): against bench_powerup's 5 ns every peak
* moved under 0.2 % (extracted, ssm40 and sf85: 100 fF 39.66 -> 39.59 uA at sf85) and
* the same values passed; the values that decide sit over 20 times under or 9 times over
* the 1 mA level. To half a ramp past its end: the peak of a passing ramp is at its
* end, but a false trigger may still be growing after it. Stopping at 1.2x the
* ramp was measured and is not taken: at ssm40 (extracted) 500 fF drew 4.8 mA by 1.2 us
* and 23.7 mA by 1.5 us, so a value failing only late would read as a pass
let tstop = 1.5*@ramp@
let n_caps = length(caps)
let c_b_add_max = 0
* the start: the first value of the list not below @cap_from@ F
let k0 = 0
while k0 lt n_caps
  let c_try = caps[k0]
  if c_try ge @cap_from@
    break
  end
  let k0 = k0 + 1
end
let k = k0
* up the list from the start, until the first failure
while k lt n_caps
  let c_now = caps[k]
  alter cadd = $&c_now
  tran 10n $&tstop
  let i_clamp = -i(vdd)
  meas tran i_ramp max i_clamp
  echo usrail search: added $&c_now F peak current $&i_ramp
  if i_ramp ge @powerup_imax@
    echo usrail search: stopped at the first failure, added $&c_now F
    break
  end
  let c_b_add_max = c_now
  let k = k + 1
end
* the start failed: down the list, until the first pass; none passing leaves 0
if k eq k0
  let k = k0 - 1
  while k ge 0
    let c_now = caps[k]
    alter cadd = $&c_now
    tran 10n $&tstop
    let i_clamp = -i(vdd)
    meas tran i_ramp max i_clamp
    echo usrail search: added $&c_now F peak current $&i_ramp
    if i_ramp lt @powerup_imax@
      echo usrail search: first pass below the start, added $&c_now F
      let c_b_add_max = c_now
      break
    end
    let k = k - 1
  end
end
if c_b_add_max eq 0
  echo usrail note c_b_add_max: no capacitance of the list passed, not even the smallest
end
if k eq n_caps
  echo usrail note c_b_add_max: lower bound: every capacitance of the list passed
end
print c_b_add_max
.endc
.end
