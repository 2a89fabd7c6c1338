# ----------------------------------------------------------------------------
# headroom_sized.tcl: made-up CCII sizing result, M1 and M2 of six fingers
# ----------------------------------------------------------------------------
dict set design unit dtmos {cell dtmos_unit dummy dummy_p model sky130_fd_pr__pfet_01v8_lvt w 4.0 l 2.0 ad 2.0 pd 9.0}
dict set design unit nfet  {cell nfet_unit  dummy dummy_n model sky130_fd_pr__nfet_01v8_lvt w 4.0 l 2.0 ad 1.84 pd 8.92}

dict set design cell ccii ports {VDD VSS X Y Z VAG}
dict set design cell ccii device M1 {unit dtmos fingers 6  d B g X s VDD}
dict set design cell ccii device M2 {unit dtmos fingers 6  d A g Y s VDD}
dict set design cell ccii device M3 {unit nfet  fingers 11 d B g B s VSS}
dict set design cell ccii device M4 {unit nfet  fingers 11 d A g B s VSS}
