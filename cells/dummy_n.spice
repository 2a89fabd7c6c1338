* dummy_n schematic
* ---------------------------------------------------------------------------
* dummy_n.spice: shorted nfet dummy for nfet columns
* ---------------------------------------------------------------------------

.subckt dummy_n S
X0 S S S S sky130_fd_pr__nfet_01v8_lvt W=4 L=2
.ends
