* decks case dut_hrhc_at_ss.spice: an ss85 extracted run given the hrhc extraction (ss85 pairs hrlc)
* fake RC extraction, style hrhc (tests/decks.test)
.subckt rclamp_mim VDD VSS
XR1 VDD VX VSS sky130_fd_pr__res_xhigh_po_0p35 l=11.73
XC1 VX VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends rclamp_mim
