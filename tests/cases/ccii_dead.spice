* ----------------------------------------------------------------------------
* ccii_dead.spice: behavioural CCII whose X never moves
* ----------------------------------------------------------------------------
* X is held at VAG through 1 ohm whatever Y does.

.subckt ccii VDD VSS X Y Z VAG
Ex   xi   VSS  VAG  VSS  1
Rs   X    xi   1
Rz   Z    VSS  1e9
.ends ccii
