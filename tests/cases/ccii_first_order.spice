* ----------------------------------------------------------------------------
* ccii_first_order.spice: behavioural CCII with a single X pole
* ----------------------------------------------------------------------------
* X follows Y through a 1 kohm, C low-pass with its pole at the parameter
* pole (Hz). The E source output keeps R1 and C1 of the bench off it.

.subckt ccii VDD VSS X Y Z VAG
Ein  in   VSS  Y    VSS  1
Rp   in   p    1k
Cp   p    VSS  {1/(2*3.14159265358979*1k*pole)}
Ex   X    VSS  p    VSS  1
Rz   Z    VSS  1e9
.ends ccii
