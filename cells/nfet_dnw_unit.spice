* nfet_dnw_unit schematic
* ---------------------------------------------------------------------------
* nfet_dnw_unit.spice: one nfet finger, body tied to gate, deep n-well
* ---------------------------------------------------------------------------

* NW is the deep n-well and its ring. Magic extracts no device between the
* isolated p-well and the deep n-well, so NW ties to nothing here.
.subckt nfet_dnw_unit D G S NW
X0 D G S G sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5
.ends
