* nfet_dnw_b_unit schematic
* ---------------------------------------------------------------------------
* nfet_dnw_b_unit.spice: one nfet finger, body on its own pin, deep n-well
* ---------------------------------------------------------------------------

* The p-well tap comes out on B, so the body can be filtered apart from
* the gate. NW is the deep n-well and its ring, as in nfet_dnw_unit.
.subckt nfet_dnw_b_unit D G S NW B
X0 D G S B sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5
.ends
