* ----------------------------------------------------------------------------
* ccii_series.spice: behavioural CCII with a known X output resistance
* ----------------------------------------------------------------------------
* X is Y through an ideal buffer and the series resistor rseries, so Rx is
* exactly rseries. X holds one DC solution, at Y.

.subckt ccii VDD VSS X Y Z VAG
Ex   xi   VSS  Y    VSS  1
Rs   X    xi   {rseries}
Rz   Z    VSS  1e9
.ends ccii
