magic
tech sky130A
magscale 1 2
timestamp 1798146964
<< nmoslvt >>
rect 152 176 252 1776
<< ndiff >>
rect 60 1764 152 1776
rect 60 188 76 1764
rect 110 188 152 1764
rect 60 176 152 188
rect 252 1764 344 1776
rect 252 188 294 1764
rect 328 188 344 1764
rect 252 176 344 188
<< ndiffc >>
rect 76 188 110 1764
rect 294 188 328 1764
<< psubdiff >>
rect 33 1904 153 1928
rect 33 1870 76 1904
rect 110 1870 153 1904
rect 33 1846 153 1870
<< psubdiffcont >>
rect 76 1870 110 1904
<< poly >>
rect 152 1776 252 1806
rect 152 104 252 176
rect 152 70 185 104
rect 219 70 252 104
rect 152 40 252 70
<< polycont >>
rect 185 70 219 104
<< locali >>
rect 60 1904 126 1908
rect 60 1870 76 1904
rect 110 1870 126 1904
rect 60 1866 126 1870
rect 76 1764 110 1866
rect 76 172 110 188
rect 294 1764 328 1780
rect 294 172 328 188
rect 169 104 235 108
rect 169 70 185 104
rect 219 70 235 104
rect 169 66 235 70
<< viali >>
rect 76 188 110 1764
rect 294 188 328 1764
rect 185 70 219 104
<< metal1 >>
rect 63 1764 123 2000
rect 63 188 76 1764
rect 110 188 123 1764
rect 63 0 123 188
rect 162 104 242 2000
rect 162 70 185 104
rect 219 70 242 104
rect 162 0 242 70
rect 281 1764 341 2000
rect 281 188 294 1764
rect 328 188 341 1764
rect 281 0 341 188
<< labels >>
rlabel metal1 281 950 341 1050 0 D
port 1 nsew
rlabel metal1 162 950 242 1050 0 G
port 2 nsew
rlabel metal1 63 950 123 1050 0 S
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 404 2000
<< end >>
