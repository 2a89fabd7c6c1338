* bias_standin schematic
* ----------------------------------------------------------------------------
* bias_standin.spice: law replica over an ideal sink, for kit benches
* ----------------------------------------------------------------------------
* Bench tests on netlists of kit devices need a VAG that does not depend on
* the bias block's sizing: 12 fingers of the dtmos unit over 35.7 nA
* exp(0.01109 (T - 27 C)), the law the CCII is sized for.

.subckt bias VDD VSS VAG HOLD
XR0 VAG VAG VDD VAG sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XR1 VAG VAG VDD VAG sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XR2 VAG VAG VDD VAG sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XR3 VAG VAG VDD VAG sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XR4 VAG VAG VDD VAG sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XR5 VAG VAG VDD VAG sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XR6 VAG VAG VDD VAG sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XR7 VAG VAG VDD VAG sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XR8 VAG VAG VDD VAG sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XR9 VAG VAG VDD VAG sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XR10 VAG VAG VDD VAG sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XR11 VAG VAG VDD VAG sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
BSINK VAG VSS I = 3.57e-08*exp(0.01109*(temper-27))
.ends bias
