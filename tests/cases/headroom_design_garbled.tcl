# ----------------------------------------------------------------------------
# headroom_design_garbled.tcl: sizing result cut off inside a brace
# ----------------------------------------------------------------------------
dict set design unit dtmos {cell dtmos_unit dummy dummy_p model sky130_fd_pr__pfet_01v8_lvt w 4.0 l 2.0 ad 2.0 pd 9.0}
dict set design cell ccii ports {VDD VSS X Y Z}
dict set design cell ccii device M1 {unit dtmos fingers 6 d B g X s VDD
