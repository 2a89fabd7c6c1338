* ----------------------------------------------------------------------------
* offset_shift.spice: behavioural CCII with a fixed X offset
* ----------------------------------------------------------------------------
* X is Y plus the parameter offset, behind a 1 MHz pole and 1 ohm. The pole
* gives loop.sp a -3 dB point, the 1 ohm lets openx.sp force X.

.subckt ccii VDD VSS X Y Z VAG
Ein  in   VSS  Y    VSS  1
Rp   in   p    1k
Cp   p    VSS  159.155p
Ex   xi   VSS  p    VSS  1
Vo   xo   xi   {offset}
Rs   X    xo   1
Rz   Z    VSS  1e9
.ends ccii
