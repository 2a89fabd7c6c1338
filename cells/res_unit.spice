* res_unit schematic
* ---------------------------------------------------------------------------
* res_unit.spice: one xhigh_po resistor segment, 0.69 um wide
* ---------------------------------------------------------------------------

.subckt res_unit R0 R1 SUB
* l is 40.16 for the 40 um body, because Magic measures the resistor
* 0.08 um into each end contact.
X0 R0 R1 SUB sky130_fd_pr__res_xhigh_po_0p69 L=40.16
.ends
