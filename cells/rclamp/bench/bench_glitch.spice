* bench_glitch -- a small supply bump on the powered rail must not fire the clamp
* usrail measures: i_glitch t_glitch_on
* Stiff supply at @vdd@ (standby operating point), then a triangular bump of @glitch_v@ V,
* @glitch_w@ wide at its base, 10 ns in: the rail's fastest rise a healthy supply
* shows, well short of a power-up. Figures: the peak current the clamp cell draws (its
* capacitances' C dV/dt included, as bench_powerup counts it) and how long the discharge
* gate stays above @vg_on@ V (an integral: a gate that never turns on reads 0).
.include setup.spice

Xdut vdd 0 @cell@
Vdd  vdd 0 pulse(@vdd@ {@vdd@+@glitch_v@} @glitch_at@ {@glitch_w@/2} {@glitch_w@/2} 0 1)

.control
set num_threads=1
* a bound by count, not by time: a run that crawls on at ever smaller steps stops here
* and is reported as unfinished (no figure)
stop after @max_steps@
* 10 ns steps at most: the bump's corners are breakpoints and the step control follows
* its edges and a gate that follows them; the limit only bounds the quiet rest of the
* run, where a gate held on for an RC on-time falls slowly (an error under 10 ns on about
* 2 us). 5 ns steps gave the same figures (extracted, ssm40 and sf85: i_glitch equal to
* 7 digits, t_glitch_on 0 both) at 1.8x the CPU; 20 ns too, not taken (the margin is in
* the step). @glitch_win@ holds a gate held on for a whole RC on-time (about 1.8 us at ss)
tran 10n @glitch_win@
let i_clamp = -i(vdd)
meas tran i_glitch max i_clamp
let vg_high = v(xdut.vg) gt @vg_on@
meas tran t_glitch_on integ vg_high from=0 to=@glitch_win@
.endc
.end
