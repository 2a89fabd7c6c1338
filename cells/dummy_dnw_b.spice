* dummy_dnw_b schematic
* ---------------------------------------------------------------------------
* dummy_dnw_b.spice: shorted nfet dummy for nfet_dnw_b_unit columns
* ---------------------------------------------------------------------------

* As dummy_dnw, with the B stripe of the column passing through.
.subckt dummy_dnw_b G NW
X0 G G G G sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5
.ends
