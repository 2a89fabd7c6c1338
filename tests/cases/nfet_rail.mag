magic
tech sky130A
magscale 1 2
timestamp 1798085595
<< checkpaint >>
rect -1209 -1260 1929 2460
<< nmoslvt >>
rect 160 170 560 970
<< ndiff >>
rect 68 958 160 970
rect 68 182 84 958
rect 118 182 160 958
rect 68 170 160 182
rect 560 958 652 970
rect 560 182 602 958
rect 636 182 652 958
rect 560 170 652 182
<< ndiffc >>
rect 84 182 118 958
rect 602 182 636 958
<< psubdiff >>
rect 68 1098 142 1122
rect 68 1064 84 1098
rect 118 1064 142 1098
rect 68 1040 142 1064
<< psubdiffcont >>
rect 84 1064 118 1098
<< poly >>
rect 160 970 560 1000
rect 160 104 560 170
rect 160 70 343 104
rect 377 70 560 104
rect 160 50 560 70
<< polycont >>
rect 343 70 377 104
<< locali >>
rect 68 1098 134 1102
rect 68 1064 84 1098
rect 118 1064 134 1098
rect 68 1060 134 1064
rect 84 958 118 1060
rect 84 166 118 182
rect 602 958 636 974
rect 602 166 636 182
rect 327 104 393 108
rect 327 70 343 104
rect 377 70 393 104
rect 327 66 393 70
<< viali >>
rect 84 1064 118 1098
rect 84 182 118 958
rect 602 182 636 958
rect 343 70 377 104
<< metal1 >>
rect 51 1098 151 1200
rect 51 1064 84 1098
rect 118 1064 151 1098
rect 51 958 151 1064
rect 51 182 84 958
rect 118 182 151 958
rect 51 0 151 182
rect 310 104 410 1200
rect 310 70 343 104
rect 377 70 410 104
rect 310 0 410 70
rect 569 958 669 1200
rect 569 182 602 958
rect 636 182 669 958
rect 569 0 669 182
<< labels >>
rlabel metal1 569 520 669 620 0 D
port 1 nsew
rlabel metal1 310 520 410 620 0 G
port 2 nsew
rlabel metal1 51 520 151 620 0 S
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 720 1200
<< end >>
