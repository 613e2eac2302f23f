* decks case temp27_at85.spice: the ff85 corner simulated at 27 C
* usrail setup: rclamp schematic at ff85 (fet ff rc hh temp 85 rcx hrhc) from BUILD/netlist/rclamp.spice
.include corner.lib
.temp 27
* KLU: the extracted netlist (thousands of R and C) solves over ten times faster
.option klu
.include dut.spice
