* ----------------------------------------------------------------------------
* ccii_second_order.spice: behavioural CCII with a damped X response
* ----------------------------------------------------------------------------
* X follows Y through a second-order low-pass of 20 kHz and damping 0.5,
* so a step overshoots by exp(-pi 0.5 / sqrt(0.75)) = 16.30 %.

.subckt ccii VDD VSS X Y Z VAG
Ein  in   VSS  Y    VSS  1
R1   in   n1   7957.75
L1   n1   n2   63.3257m
C1   n2   VSS  1n
Ex   X    VSS  n2   VSS  1
Rz   Z    VSS  1e9
.ends ccii
