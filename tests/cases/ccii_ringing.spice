* ----------------------------------------------------------------------------
* ccii_ringing.spice: behavioural CCII whose X rings for ever
* ----------------------------------------------------------------------------
* X is Y plus a 50 kHz sine of 0.5 mV amplitude, 1.0 mV peak to peak.

.subckt ccii VDD VSS X Y Z VAG
Ex   xi   VSS  Y    VSS  1
Vs   X    xi   SIN(0 0.5m 50k)
Rz   Z    VSS  1e9
.ends ccii
