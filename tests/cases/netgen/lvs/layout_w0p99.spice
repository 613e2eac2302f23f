* layout_w0p99: one finger 0.99 um narrow, W 99.01 of 100 (0.99 %): just inside netgen's 1 % tolerance
.subckt rclamp VDD VSS
XMD1 VDD VG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.18
XMD2 VDD VG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.18
XMD3 VDD VG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.18
XMD4 VDD VG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.18
XMD5 VDD VG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.18
XMD6 VDD VG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.18
XMD7 VDD VG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.18
XMD8 VDD VG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.18
XMD9 VDD VG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.18
XMD10 VDD VG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.18
XMD11 VDD VG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.18
XMD12 VDD VG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.18
XMD13 VDD VG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.18
XMD14 VDD VG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.18
XMD15 VDD VG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.18
XMD16 VDD VG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.18
XMD17 VDD VG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.18
XMD18 VDD VG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.18
XMD19 VDD VG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.18
XMD20 VDD VG VSS VSS sky130_fd_pr__nfet_01v8 w=4.01 l=0.18
XN3 VG B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8
XP3 VG B VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.25
.ends
