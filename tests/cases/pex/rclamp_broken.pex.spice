* An extracted view that cannot simulate: a device model the kit does not have.
.subckt rclamp_mim VDD VSS
X0 VDD VG VSS VSS sky130_fd_pr__nfet_nosuchdevice w=5 l=0.18
R0 VDD VG 1k
.ends
