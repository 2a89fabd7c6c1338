* ----------------------------------------------------------------------------
* loop_gain.spice: behavioural CCII whose X gain is not 1
* ----------------------------------------------------------------------------
* X = gain (Y - 0.25 V) + 0.25 V, so X stays within a few mV of Y at the
* bench's VAG while its small-signal gain is the parameter gain.

.subckt ccii VDD VSS X Y Z
Ex   xi   VSS  Y    VSS  {gain}
Vo   X    xi   {0.25*(1 - gain)}
Rz   Z    VSS  1e9
.ends ccii
