magic
tech sky130A
magscale 1 2
<< end >>
