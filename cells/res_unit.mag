magic
tech sky130A
magscale 1 2
timestamp 1798085597
<< checkpaint >>
rect -1260 -1260 1700 10384
<< pwell >>
rect 0 0 440 9124
<< xpolycontact >>
rect 151 8562 289 8994
rect 151 130 289 562
<< xpolyres >>
rect 151 562 289 8562
<< viali >>
rect 203 8582 237 8974
rect 203 150 237 542
<< metal1 >>
rect 151 8974 289 8994
rect 151 8582 203 8974
rect 237 8582 289 8974
rect 151 8562 289 8582
rect 151 542 289 562
rect 151 150 203 542
rect 237 150 289 542
rect 151 130 289 150
<< labels >>
rlabel metal1 151 130 289 562 0 R0
port 1 nsew
rlabel metal1 151 8562 289 8994 0 R1
port 2 nsew
rlabel pwell 40 4000 100 4200 0 SUB
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 440 9124
<< end >>
