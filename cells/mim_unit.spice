* mim_unit schematic
* ---------------------------------------------------------------------------
* mim_unit.spice: one 20 um square MIM capacitor
* ---------------------------------------------------------------------------

.subckt mim_unit TOP BOT
X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=20 L=20
.ends
