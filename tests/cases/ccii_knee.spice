* ----------------------------------------------------------------------------
* ccii_knee.spice: behavioural CCII with two follow slopes
* ----------------------------------------------------------------------------
* X follows Y with slope an below VAG and ap above it. The knee is a copy of
* the bench's VAG stand-in, so it falls exactly on the sweep centre.

.subckt ccii VDD VSS X Y Z
Xk0  k  k  VDD  k  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
Xk1  k  k  VDD  k  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
Xk2  k  k  VDD  k  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
Xk3  k  k  VDD  k  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
Xk4  k  k  VDD  k  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
Xk5  k  k  VDD  k  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
Ik   k  VSS  100n
Bx   X  VSS  V = v(Y) >= v(k) ? v(k) + ap*(v(Y) - v(k)) : v(k) + an*(v(Y) - v(k))
Rz   Z  VSS  1e9
.ends ccii
