* bench_on_time -- how long the discharge gate stays above 0.6 V after a fast power edge
* usrail feeds: on_time_ss
* Stiff source: VDD stepped 0 -> 1.2 V in 10 ns. The figure integrates the time v(VG) > 0.6 V,
* so a clamp that never fires reads 0 instead of a failed measurement.
.include setup.spice

Xdut vdd 0 rclamp
Vdd  vdd 0 pwl(0 0 10n 1.2)

.control
set num_threads=1
tran 0.5n 2u 0 0.5n
let vg_high = v(xdut.vg) gt 0.6
meas tran on_time_ss integ vg_high from=0 to=2u
.endc
.end
