* twin/bench_detector -- twin of bench_detector (c_det, c_det_min, i_det): the detector
* capacitor alone, its capacitance by charge and its DC current on the return side
* usrail measures: c_det_twin c_det_min_twin i_det_twin
* How it differs from the sign-off bench:
*  - no small-signal analysis: at each bias V (0 to @vdd@ in steps of @cv_step@) a
*    transient moves VX slowly from V - dv up to V + dv and back (ramps of @twin_tr@,
*    dv = @twin_dv@ V, holds between them), and the charge each leg delivers is the
*    integral of the source current; C = (Q_up - Q_down) / (4 dv), a difference of charges
*    (any DC current cancels in it: both legs last as long); c_det_twin is C at @vdd@,
*    c_det_min_twin the least of the points;
*  - the DC current is read where it leaves the detector, through a 0 V ammeter in its
*    VSS port (Vret), at the operating point with VX at @vdd@, not as the source's own
*    branch current;
*  - the bias points are visited from @vdd@ down to 0, the other way round.
* Each point is echoed "usrail twin cv VOLTS FARADS". The same gmin as the sign-off.
.include setup.spice
.option gmin=1e-15

Xdet vx vret @cell@_detector
Vret vret 0 dc 0
Vx   vx 0 pwl(0 0 1 0)

.control
set num_threads=1
stop after @max_steps@
let c_det_twin = 0
let c_det_min_twin = 1
let i_det_twin = 0
let v_now = 0
let c_now = 0
let dv = @twin_dv@
let tr = @twin_tr@
* holds of a fifth of a ramp: the first starts the transient at rest at V - dv
let th = tr/5
let t1 = th
let t2 = t1 + tr
let t3 = t2 + th
let t4 = t3 + tr
let t5 = t4 + th
let tmid = t2 + th/2
let ts = tr/200
let n_pts = floor(@vdd@/@cv_step@ + 0.5)
let k = n_pts
while k ge 0
  let v_now = k*@cv_step@
  if k eq n_pts
    let v_now = @vdd@
  end
  let v_lo = v_now - dv
  let v_hi = v_now + dv
  alter @vx[pwl] = [ 0 $&v_lo $&t1 $&v_lo $&t2 $&v_hi $&t3 $&v_hi $&t4 $&v_lo $&t5 $&v_lo ]
  tran $&ts $&t5 0 $&ts
  let i_in = -i(vx)
  meas tran q_up integ i_in from=0 to=$&tmid
  meas tran q_down integ i_in from=$&tmid to=$&t5
  let c_now = (q_up - q_down)/(4*dv)
  echo usrail twin cv $&v_now $&c_now
  if k eq n_pts
    let c_det_twin = c_now
  end
  if c_now lt c_det_min_twin
    let c_det_min_twin = c_now
  end
  let k = k - 1
end
* the DC current at @vdd@, on the return side
alter @vx[pwl] = [ 0 @vdd@ 1 @vdd@ ]
op
let i_det_twin = i(vret)
print c_det_twin
print c_det_min_twin
print i_det_twin
.endc
.end
