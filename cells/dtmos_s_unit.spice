* dtmos_s_unit schematic
* ---------------------------------------------------------------------------
* dtmos_s_unit.spice: one DTMOS pfet finger, W 8 L 0.35, well tied to gate
* ---------------------------------------------------------------------------

.subckt dtmos_s_unit D G S
X0 D G S G sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35
.ends
