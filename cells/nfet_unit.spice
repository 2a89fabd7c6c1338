* nfet_unit schematic
* ---------------------------------------------------------------------------
* nfet_unit.spice: one nfet finger, body in the substrate
* ---------------------------------------------------------------------------

* The substrate tap is tied to S inside the leaf, so the body is S.
.subckt nfet_unit D G S
X0 D G S S sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5
.ends
