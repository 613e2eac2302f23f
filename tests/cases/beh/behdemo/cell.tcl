# behdemo -- the behavioural view's test folder (tests/beh.test): two variants of one
# design, each a cell with its own parameter files.
ports VDD VSS
variant beh_a
variant beh_b
param leak_r 6e9
