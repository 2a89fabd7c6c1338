magic
tech sky130A
magscale 1 2
timestamp 1798085595
<< checkpaint >>
rect -1260 -1260 1980 2460
<< nwell >>
rect 0 0 720 1200
<< pmoslvt >>
rect 160 170 560 970
<< pdiff >>
rect 60 958 160 970
rect 60 182 84 958
rect 118 182 160 958
rect 60 170 160 182
rect 560 958 660 970
rect 560 182 602 958
rect 636 182 660 958
rect 560 170 660 182
<< pdiffc >>
rect 84 182 118 958
rect 602 182 636 958
<< nsubdiff >>
rect 300 1098 420 1122
rect 300 1064 343 1098
rect 377 1064 420 1098
rect 300 1040 420 1064
<< nsubdiffcont >>
rect 343 1064 377 1098
<< poly >>
rect 160 970 560 1000
rect 160 104 560 170
rect 160 70 343 104
rect 377 70 560 104
rect 160 50 560 70
<< polycont >>
rect 343 70 377 104
<< locali >>
rect 84 1098 636 1102
rect 84 1064 343 1098
rect 377 1064 636 1098
rect 84 1060 636 1064
rect 84 958 118 1060
rect 84 166 118 182
rect 602 958 636 1060
rect 602 166 636 182
rect 327 104 393 108
rect 327 70 343 104
rect 377 70 393 104
rect 327 66 393 70
<< viali >>
rect 343 1064 377 1098
rect 343 70 377 104
<< metal1 >>
rect 51 0 151 1200
rect 310 1098 410 1200
rect 310 1064 343 1098
rect 377 1064 410 1098
rect 310 104 410 1064
rect 310 70 343 104
rect 377 70 410 104
rect 310 0 410 70
rect 569 0 669 1200
<< labels >>
rlabel metal1 310 520 410 620 0 G
port 1 nsew
<< properties >>
string FIXED_BBOX 0 0 720 1200
<< end >>
