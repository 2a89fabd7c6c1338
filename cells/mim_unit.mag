magic
tech sky130A
timestamp 1798085596
<< checkpaint >>
rect -630 -569 2730 2719
<< metal3 >>
rect 0 61 2100 2089
<< mimcap >>
rect 50 2065 2050 2075
rect 50 85 60 2065
rect 2040 85 2050 2065
rect 50 75 2050 85
<< mimcapcontact >>
rect 60 85 2040 2065
<< metal4 >>
rect 0 2065 2100 2070
rect 0 85 60 2065
rect 2040 85 2100 2065
rect 0 80 2100 85
<< labels >>
rlabel metal4 1000 1000 1100 1100 0 TOP
port 1 nsew
rlabel metal3 10 1000 40 1100 0 BOT
port 2 nsew
<< properties >>
string FIXED_BBOX 0 0 2100 2150
<< end >>
