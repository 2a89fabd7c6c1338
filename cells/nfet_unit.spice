* nfet_unit schematic
* ---------------------------------------------------------------------------
* nfet_unit.spice: one nfet finger, bulk tied to source
* ---------------------------------------------------------------------------

.subckt nfet_unit D G S
X0 D G S S sky130_fd_pr__nfet_01v8_lvt W=4 L=2
.ends
