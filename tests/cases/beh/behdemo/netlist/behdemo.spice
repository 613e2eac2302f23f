* behdemo -- the transistor view of the test folder: one resistor between the rails
.subckt @cell@ VDD VSS
R1 VDD VSS @leak_r@
.ends @cell@
