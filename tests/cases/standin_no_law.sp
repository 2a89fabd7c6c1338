* ----------------------------------------------------------------------------
* standin_no_law.sp: stand-in with its sink line left out
* ----------------------------------------------------------------------------
* A copy of the generated stand-in without its BSINK line.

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
.ends vag_standin
