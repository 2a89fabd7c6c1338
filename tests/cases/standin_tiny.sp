* ----------------------------------------------------------------------------
* standin_tiny.sp: stand-in whose sink runs below every table curve
* ----------------------------------------------------------------------------
* The replica of standin_law.sp fed by 1 pA, 2e-14 A/um in 12 fingers of
* 4 um, far below the made-up curves of feasibility_tt_27.tsv.

.subckt vag_standin VDD VAG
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
BSINK VAG 0 I = 1e-12*exp(0.01109*(temper-27))
.ends vag_standin
