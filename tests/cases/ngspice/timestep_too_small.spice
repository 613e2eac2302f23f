* a transient that cannot find a timestep: a current that jumps as its own node
* crosses a threshold, with the smallest step held at 1 ps
V1 in 0 pwl(0 0 10n 1)
R1 in a 1k
B1 a 0 i = v(a) > 0.5 ? 1m : -1m
C1 a 0 1f
.control
set num_threads=1
stop after 20000
tran 10p 20n 0 100u uic
meas tran vmax max v(a)
.endc
.end
