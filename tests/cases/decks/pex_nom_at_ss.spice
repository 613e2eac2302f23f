* decks case pex_nom_at_ss.spice: an ss85 extracted run on the nominal extraction (ss85 pairs hrlc)
* usrail setup: rclamp_mim extracted at ss85 (fet ss rc ll temp 85 rcx hrlc) from BUILD/rclamp_mim/pex/nom/rclamp_mim.pex.spice
.include corner.lib
.temp 85
* KLU: the extracted netlist (thousands of R and C) solves over ten times faster
.option klu
.include dut.spice
