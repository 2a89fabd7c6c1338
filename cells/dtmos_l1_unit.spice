* dtmos_l1_unit schematic
* ---------------------------------------------------------------------------
* dtmos_l1_unit.spice: one DTMOS pfet finger, W 8 L 1, well tied to gate
* ---------------------------------------------------------------------------

.subckt dtmos_l1_unit D G S
X0 D G S G sky130_fd_pr__pfet_01v8_lvt W=8 L=1
.ends
