# sram8t -- 8x8 8T SRAM with a single-ended lvt read port and a 3-bit read-timing trim.
# Its specification rows are in spec/usrail.spec (all UNMET); its views (netlist, drawn
# bitcell and array, benches, Verilog model) are not built yet, so no step runs on it.
ports VDD VSS
