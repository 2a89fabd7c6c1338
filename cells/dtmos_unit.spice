* dtmos_unit schematic
* ---------------------------------------------------------------------------
* dtmos_unit.spice: one DTMOS pfet finger, well tied to gate
* ---------------------------------------------------------------------------

.subckt dtmos_unit D G S
X0 D G S G sky130_fd_pr__pfet_01v8_lvt W=4 L=2
.ends
