magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 100 1000
rect 200 0 300 800
rect 400 0 500 1000
<< labels >>
rlabel metal1 0 400 100 500 0 S
rlabel metal1 200 400 300 500 0 G
rlabel metal1 400 400 500 500 0 D
<< end >>
