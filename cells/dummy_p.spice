* dummy_p schematic
* ---------------------------------------------------------------------------
* dummy_p.spice: shorted pfet dummy for DTMOS columns
* ---------------------------------------------------------------------------

.subckt dummy_p G
X0 G G G G sky130_fd_pr__pfet_01v8_lvt W=4 L=2
.ends
