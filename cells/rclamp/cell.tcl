# rclamp -- cell description read by usrail (Tcl syntax, safe interpreter).
#   param NAME VALUE       substituted as @NAME@ in the netlist template and passed to the
#                          layout script in ::layout_param
#   fault NAME CATCHER     a fault switch of the layout script and the sign-off check that
#                          must catch it (drc | lvs | guardring)

ports VDD VSS

# Small form of the discharge device (issue 2); full size only changes these numbers.
# L = 0.18: a third of L = 0.15's off-current at ff 85 C for 5 % less on-current.
param discharge_w  100
param discharge_nf 20
param discharge_l  0.18

fault spacing   drc
fault width     lvs
fault guardring guardring
# the ring opened by a 1 um gap: DRC and LVS cannot see it, only the ring check
fault ringgap   guardring
