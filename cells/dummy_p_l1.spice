* dummy_p_l1 schematic
* ---------------------------------------------------------------------------
* dummy_p_l1.spice: shorted pfet dummy for dtmos_l1_unit columns
* ---------------------------------------------------------------------------

.subckt dummy_p_l1 G
X0 G G G G sky130_fd_pr__pfet_01v8_lvt W=8 L=1
.ends
