magic
tech sky130A
magscale 1 2
timestamp 1798146964
<< nwell >>
rect 0 0 390 2000
<< pmoslvt >>
rect 160 170 230 1770
<< pdiff >>
rect 60 1758 160 1770
rect 60 182 84 1758
rect 118 182 160 1758
rect 60 170 160 182
rect 230 1758 330 1770
rect 230 182 272 1758
rect 306 182 330 1758
rect 230 170 330 182
<< pdiffc >>
rect 84 182 118 1758
rect 272 182 306 1758
<< nsubdiff >>
rect 135 1898 255 1922
rect 135 1864 178 1898
rect 212 1864 255 1898
rect 135 1840 255 1864
<< nsubdiffcont >>
rect 178 1864 212 1898
<< poly >>
rect 160 1770 230 1800
rect 160 104 230 170
rect 160 70 178 104
rect 212 70 230 104
rect 160 50 230 70
<< polycont >>
rect 178 70 212 104
<< locali >>
rect 162 1898 228 1902
rect 162 1864 178 1898
rect 212 1864 228 1898
rect 162 1860 228 1864
rect 84 1758 118 1774
rect 84 166 118 182
rect 272 1758 306 1774
rect 272 166 306 182
rect 162 104 228 108
rect 162 70 178 104
rect 212 70 228 104
rect 162 66 228 70
<< viali >>
rect 178 1864 212 1898
rect 84 182 118 1758
rect 272 182 306 1758
rect 178 70 212 104
<< metal1 >>
rect 71 1758 131 2000
rect 71 182 84 1758
rect 118 182 131 1758
rect 71 0 131 182
rect 165 1898 225 2000
rect 165 1864 178 1898
rect 212 1864 225 1898
rect 165 104 225 1864
rect 165 70 178 104
rect 212 70 225 104
rect 165 0 225 70
rect 259 1758 319 2000
rect 259 182 272 1758
rect 306 182 319 1758
rect 259 0 319 182
<< labels >>
rlabel metal1 259 950 319 1050 0 D
port 1 nsew
rlabel metal1 165 950 225 1050 0 G
port 2 nsew
rlabel metal1 71 950 131 1050 0 S
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 390 2000
<< end >>
