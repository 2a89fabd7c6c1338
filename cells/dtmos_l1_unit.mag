magic
tech sky130A
magscale 1 2
timestamp 1798090000
<< nwell >>
rect 0 0 520 2000
<< pmoslvt >>
rect 160 170 360 1770
<< pdiff >>
rect 60 1758 160 1770
rect 60 182 84 1758
rect 118 182 160 1758
rect 60 170 160 182
rect 360 1758 460 1770
rect 360 182 402 1758
rect 436 182 460 1758
rect 360 170 460 182
<< pdiffc >>
rect 84 182 118 1758
rect 402 182 436 1758
<< nsubdiff >>
rect 200 1898 320 1922
rect 200 1864 243 1898
rect 277 1864 320 1898
rect 200 1840 320 1864
<< nsubdiffcont >>
rect 243 1864 277 1898
<< poly >>
rect 160 1770 360 1800
rect 160 104 360 170
rect 160 70 243 104
rect 277 70 360 104
rect 160 50 360 70
<< polycont >>
rect 243 70 277 104
<< locali >>
rect 227 1898 293 1902
rect 227 1864 243 1898
rect 277 1864 293 1898
rect 227 1860 293 1864
rect 84 1758 118 1774
rect 84 166 118 182
rect 402 1758 436 1774
rect 402 166 436 182
rect 227 104 293 108
rect 227 70 243 104
rect 277 70 293 104
rect 227 66 293 70
<< viali >>
rect 243 1864 277 1898
rect 84 182 118 1758
rect 402 182 436 1758
rect 243 70 277 104
<< metal1 >>
rect 51 1758 151 2000
rect 51 182 84 1758
rect 118 182 151 1758
rect 51 0 151 182
rect 210 1898 310 2000
rect 210 1864 243 1898
rect 277 1864 310 1898
rect 210 104 310 1864
rect 210 70 243 104
rect 277 70 310 104
rect 210 0 310 70
rect 369 1758 469 2000
rect 369 182 402 1758
rect 436 182 469 1758
rect 369 0 469 182
<< labels >>
rlabel metal1 369 950 469 1050 0 D
port 1 nsew
rlabel metal1 210 950 310 1050 0 G
port 2 nsew
rlabel metal1 51 950 151 1050 0 S
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 520 2000
<< end >>
