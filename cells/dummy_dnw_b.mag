magic
tech sky130A
magscale 1 2
timestamp 1798090000
<< nwell >>
rect -80 2064 916 2350
rect -80 206 206 2064
rect 630 206 916 2064
rect -80 -80 916 206
<< pwell >>
rect 206 206 630 2064
<< dnwell >>
rect 0 0 836 2270
<< nmoslvt >>
rect 368 276 468 1876
<< ndiff >>
rect 276 1864 368 1876
rect 276 288 292 1864
rect 326 288 368 1864
rect 276 276 368 288
rect 468 1864 560 1876
rect 468 288 510 1864
rect 544 288 560 1864
rect 468 276 560 288
<< ndiffc >>
rect 292 288 326 1864
rect 510 288 544 1864
<< psubdiff >>
rect 358 2004 478 2028
rect 358 1970 401 2004
rect 435 1970 478 2004
rect 358 1946 478 1970
<< psubdiffcont >>
rect 401 1970 435 2004
<< nsubdiff >>
rect 40 1147 140 1171
rect 40 1113 73 1147
rect 107 1113 140 1147
rect 40 1089 140 1113
<< nsubdiffcont >>
rect 73 1113 107 1147
<< poly >>
rect 368 1876 468 1906
rect 368 204 468 276
rect 368 170 401 204
rect 435 170 468 204
rect 368 140 468 170
<< polycont >>
rect 401 170 435 204
<< locali >>
rect 292 2004 544 2008
rect 292 1970 401 2004
rect 435 1970 544 2004
rect 292 1966 544 1970
rect 292 1864 326 1966
rect 510 1864 544 1966
rect 292 272 326 288
rect 510 272 544 288
rect 57 1147 123 1151
rect 57 1113 73 1147
rect 107 1113 123 1147
rect 57 1109 123 1113
rect 385 204 451 208
rect 385 170 401 204
rect 435 170 451 204
rect 385 166 451 170
<< viali >>
rect 401 1970 435 2004
rect 73 1113 107 1147
rect 401 170 435 204
<< metal1 >>
rect 60 1147 120 2270
rect 60 1113 73 1147
rect 107 1113 120 1147
rect 60 0 120 1113
rect 279 0 339 2270
rect 378 2004 458 2270
rect 378 1970 401 2004
rect 435 1970 458 2004
rect 378 204 458 1970
rect 378 170 401 204
rect 435 170 458 204
rect 378 0 458 170
rect 497 0 557 2270
rect 640 0 700 2270
<< labels >>
rlabel metal1 378 1080 458 1180 0 G
port 1 nsew
rlabel metal1 60 1200 120 1300 0 NW
port 2 nsew
<< properties >>
string FIXED_BBOX 0 0 836 2270
<< end >>
