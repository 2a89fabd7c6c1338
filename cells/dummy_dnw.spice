* dummy_dnw schematic
* ---------------------------------------------------------------------------
* dummy_dnw.spice: shorted nfet dummy for nfet_dnw_unit columns
* ---------------------------------------------------------------------------

.subckt dummy_dnw G NW
X0 G G G G sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5
.ends
