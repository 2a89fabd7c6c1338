* ----------------------------------------------------------------------------
* loop_second_order.spice: behavioural CCII, second-order X response
* ----------------------------------------------------------------------------
* X follows Y through a 20 kHz low-pass whose damping is the parameter
* damping (R = 2 damping sqrt(L/C)). The E source output keeps R1 and C1
* of the bench off the response.

.subckt ccii VDD VSS X Y Z VAG
Ein  in   VSS  Y    VSS  1
R1   in   n1   {2*damping*7957.75}
L1   n1   n2   63.3257m
C1   n2   VSS  1n
Ex   X    VSS  n2   VSS  1
Rz   Z    VSS  1e9
.ends ccii
