# pair -- a folder of two variants for the spec tests' datasheets (tests/cases/spec/):
# pair_a and pair_b, one parameter apart; nothing to build.
ports VDD VSS
variant pair_a side a
variant pair_b side b
param side a
