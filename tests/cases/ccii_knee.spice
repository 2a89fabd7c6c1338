* ----------------------------------------------------------------------------
* ccii_knee.spice: behavioural CCII with two follow slopes
* ----------------------------------------------------------------------------
* X follows Y with slope an below VAG and ap above it. The knee is the VAG
* port, so it falls exactly on the sweep centre of follow.sp. X leaves
* through 1 ohm because the injected Rx of follow.sp divides by it.

.subckt ccii VDD VSS X Y Z VAG
Bx   xi VSS  V = v(Y) >= v(VAG) ? v(VAG) + ap*(v(Y) - v(VAG)) : v(VAG) + an*(v(Y) - v(VAG))
Rs   X  xi   1
Rz   Z  VSS  1e9
.ends ccii
