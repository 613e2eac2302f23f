* schematic side of the LVS catcher cases: the discharge device XMD as one instance
.subckt rclamp VDD VSS
XMD VDD VG VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.18 nf=20
XN3 VG B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8
XP3 VG B VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.25
.ends
