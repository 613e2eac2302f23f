* bench_detector -- the detector capacitor alone: its leakage and its C-V
* usrail measures: i_det c_det c_det_min
* The detector (@cell@_detector: the netlist's detector block as a subcircuit of its own)
* from VX to ground, VX held by a source. At @vdd@ (standby) the DC current the source
* feeds it is the detector's leakage, every path the models have (a MOS detector's
* junctions; its gate current is not modelled: igcmod = igbmod = 0). A small AC signal at
* @cv_f@ gives C = Im(-i) / (2 pi f) at each bias from 0 to @vdd@ in @cv_step@ V steps:
* c_det at @vdd@, c_det_min the lowest of the sweep (a MOS detector in depletion, where
* an event starts with VX near 0 V). Each point is echoed "usrail cv VOLTS FARADS".
.include setup.spice
* the leakage bench's gmin: ngspice's default 1e-12 S would be a nA-scale shunt here
.option gmin=1e-15

Xdet vx 0 @cell@_detector
Vx   vx 0 dc @vdd@ ac 1

.control
set num_threads=1
* every vector first, before any analysis: they then live in the const plot, which each
* analysis's own plot still sees
let i_det = 0
let c_det = 0
let c_det_min = 1
let v_now = 0
let c_now = 0
* bias points by count, the last one exactly at @vdd@
let n_pts = floor(@vdd@/@cv_step@ + 0.5)
let k = 0
while k le n_pts
  let v_now = k*@cv_step@
  if k eq n_pts
    let v_now = @vdd@
  end
  alter vx dc = $&v_now
  ac lin 1 @cv_f@ @cv_f@
  let c_now = imag(-i(vx))/(2*pi*@cv_f@)
  echo usrail cv $&v_now $&c_now
  if c_now lt c_det_min
    let c_det_min = c_now
  end
  let c_det = c_now
  let k = k + 1
end
* the standby point last: VX back at @vdd@
alter vx dc = @vdd@
op
let i_det = -i(vx)
print i_det
print c_det
print c_det_min
.endc
.end
