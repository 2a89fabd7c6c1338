* feasibility_ccii.spice: made-up netlist, M1 six fingers, M3 ten fingers
.subckt ccii VDD VSS X Y Z VAG
XM1_0 B X VDD X sky130_fd_pr__pfet_01v8_lvt W=4 L=2
XM1_1 B X VDD X sky130_fd_pr__pfet_01v8_lvt W=4 L=2
XM1_2 B X VDD X sky130_fd_pr__pfet_01v8_lvt W=4 L=2
XM1_3 B X VDD X sky130_fd_pr__pfet_01v8_lvt W=4 L=2
XM1_4 B X VDD X sky130_fd_pr__pfet_01v8_lvt W=4 L=2
XM1_5 B X VDD X sky130_fd_pr__pfet_01v8_lvt W=4 L=2
XM3_0 B B VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
XM3_1 B B VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
XM3_2 B B VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
XM3_3 B B VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
XM3_4 B B VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
XM3_5 B B VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
XM3_6 B B VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
XM3_7 B B VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
XM3_8 B B VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
XM3_9 B B VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
XM4_0 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
.ends ccii
