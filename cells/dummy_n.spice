* dummy_n schematic
* ---------------------------------------------------------------------------
* dummy_n.spice: shorted nfet dummy for nfet_unit columns
* ---------------------------------------------------------------------------

* The diffusion ties to G and the substrate tap to the S stripe, because G
* can carry a bias (IBN) that must not reach the substrate.
.subckt dummy_n G S
X0 G G G S sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5
.ends
