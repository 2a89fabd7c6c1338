* ----------------------------------------------------------------------------
* ccii_oscillating.spice: behavioural CCII in a lasting limit cycle
* ----------------------------------------------------------------------------
* X is Y plus a 20 kHz sine of the parameter amplitude, so X swings 2 x
* amplitude peak to peak for ever.

.subckt ccii VDD VSS X Y Z VAG
Ex   xi   VSS  Y    VSS  1
Vs   xo   xi   SIN(0 {amplitude} 20k)
Rs   X    xo   1
Rz   Z    VSS  1e9
.ends ccii
