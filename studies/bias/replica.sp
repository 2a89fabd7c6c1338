* vag_replica schematic
* ----------------------------------------------------------------------------
* replica.sp: VAG replica and its current, stand-in for the bias block
* ----------------------------------------------------------------------------

* The same 12 fingers and law as benches/vag_standin.sp. The sink turns off
* below a few tens of mV, so a supply ramp from 0 does not drive VAGR
* negative.
.subckt vag_replica VDD VAGR
XR0 VAGR VAGR VDD VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XR1 VAGR VAGR VDD VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XR2 VAGR VAGR VDD VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XR3 VAGR VAGR VDD VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XR4 VAGR VAGR VDD VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XR5 VAGR VAGR VDD VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XR6 VAGR VAGR VDD VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XR7 VAGR VAGR VDD VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XR8 VAGR VAGR VDD VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XR9 VAGR VAGR VDD VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XR10 VAGR VAGR VDD VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XR11 VAGR VAGR VDD VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
BSINK VAGR 0 I = 3.57e-08*exp(0.01109*(temper-27))*(1-exp(-max(v(VAGR),0)/10m))
.ends vag_replica
