* dummy_p_s schematic
* ---------------------------------------------------------------------------
* dummy_p_s.spice: shorted pfet dummy for dtmos_s_unit columns
* ---------------------------------------------------------------------------

.subckt dummy_p_s G
X0 G G G G sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35
.ends
