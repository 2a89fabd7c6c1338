* balance_bias.spice: two fingers of REP and one of MA, for the balance study's bias edits
.subckt bias VDD VSS VAG HOLD
XREP_0 VAGR VAGR VDD VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XREP_1 VAGR VAGR VDD VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA_0 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
.ends bias
