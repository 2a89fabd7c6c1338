* balance_ccii.spice: two fingers of M1 and M4 and one of M5, for the balance study's edits
.subckt ccii VDD VSS X Y Z VAG
XM1_0 B X VDD X sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XM1_1 B X VDD X sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XM4_0 A B VSS B sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XM4_1 A B VSS B sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XM5_0 X A VDD A sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
.ends ccii
