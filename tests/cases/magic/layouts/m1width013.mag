magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 26 400
rect 400 0 600 400
<< end >>
