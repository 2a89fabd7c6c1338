* ----------------------------------------------------------------------------
* ccii_five_port.spice: behavioural CCII on the old five ports
* ----------------------------------------------------------------------------
* X follows Y through 1 ohm. The subcircuit has no VAG port, so a bench
* that instantiates six ports must fail on it.

.subckt ccii VDD VSS X Y Z
Ex   xi   VSS  Y    VSS  1
Rs   X    xi   1
Rz   Z    VSS  1e9
.ends ccii
