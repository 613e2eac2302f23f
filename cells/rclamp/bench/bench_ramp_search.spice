* bench_ramp_search -- the fastest power-up ramp that keeps the clamp from firing
* usrail measures: t_ramp_fast
* VDD ramps 0 -> @vdd@ in ramp times of the spec's list (@ramp_list@, slowest first), one
* transient each in this one deck (the source changed by `alter`); a ramp fails when the
* clamp cell's peak current reaches @powerup_imax@ A (bench_powerup's pass level). The
* figure is the last ramp of the list that passed before the first that failed. If even
* the slowest fails, the figure is the slowest ramp, marked as a lower bound (the fastest
* safe ramp is slower still): it never reads as a fast, passing figure. The search
* starts at the row's target, @ramp_from@ (the list's first ramp no slower than it), not
* at the list's start: the peak current rises as the ramp gets faster, so the slower
* ramps of a passing start pass too and need no run. From the start it goes to faster
* ramps and stops at the first failure; if the start itself fails it goes to slower
* ramps and stops at the first pass, the same figure the full search gives.
.include setup.spice

Xdut vdd 0 @cell@
Vdd  vdd 0 pwl(0 0 @ramp@ @vdd@)

.control
set num_threads=1
* a bound by count, not by time: each transient that crawls on at ever smaller steps
* stops here and is reported as unfinished (no figure)
stop after @max_steps@
compose ramps values @ramp_list@
let n_ramps = length(ramps)
let t_ramp_fast = 0
* the start: the first ramp of the list no slower than @ramp_from@
let k0 = 0
while k0 lt n_ramps
  let r_try = ramps[k0]
  if r_try le @ramp_from@
    break
  end
  let k0 = k0 + 1
end
let k = k0
* to faster ramps from the start, until the first failure
while k lt n_ramps
  let tr = ramps[k]
* steps of a hundredth of the ramp (10 ns at 1 us) to twice the ramp: the peak of a
* passing ramp is at its end, a false trigger fires within it; the ramp's corners are
* breakpoints. Against a two-hundredth (extracted, ssm40 and sf85) every peak moved under
* 0.05 % (1 us: 4.7002 -> 4.7009 uA at ssm40) and the same ramps passed; the ramps that
* decide sit 30 times under or 250 times over the 1 mA level
  let ts = tr/100
  let tstop = 2*tr
  alter @vdd[pwl] = [ 0 0 $&tr @vdd@ ]
  tran $&ts $&tstop
  let i_clamp = -i(vdd)
  meas tran i_ramp max i_clamp
  echo usrail search: ramp $&tr peak current $&i_ramp
  if i_ramp ge @powerup_imax@
    echo usrail search: stopped at the first failure, ramp $&tr
    break
  end
  let t_ramp_fast = tr
  let k = k + 1
end
* the start failed: to slower ramps, until the first pass
if k eq k0
  let k = k0 - 1
  while k ge 0
    let tr = ramps[k]
    let ts = tr/100
    let tstop = 2*tr
    alter @vdd[pwl] = [ 0 0 $&tr @vdd@ ]
    tran $&ts $&tstop
    let i_clamp = -i(vdd)
    meas tran i_ramp max i_clamp
    echo usrail search: ramp $&tr peak current $&i_ramp
    if i_ramp lt @powerup_imax@
      echo usrail search: first pass slower than the start, ramp $&tr
      let t_ramp_fast = tr
      break
    end
    let k = k - 1
  end
end
if k lt 0
  let t_ramp_fast = ramps[0]
  echo usrail note t_ramp_fast: lower bound: no ramp of the list passed, not even the slowest
end
if k eq n_ramps
  echo usrail note t_ramp_fast: every ramp of the list passed, down to the fastest
end
print t_ramp_fast
.endc
.end
