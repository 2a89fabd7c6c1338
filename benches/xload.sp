* xload: the biquad R1 and C1 as seen from X
.param xload_r=280k xload_c=56p
