* ----------------------------------------------------------------------------
* ccii_three_solutions.spice: behavioural CCII with three open-X solutions
* ----------------------------------------------------------------------------
* The current X sinks is a cubic of Vx with zeros at 101, 203 and 447 mV,
* none on the 2 mV grid of openx.sp. Unloaded, X has three DC solutions.

.subckt ccii VDD VSS X Y Z VAG
Bx   X    VSS  I = 1e-3*(v(X) - 0.101)*(v(X) - 0.203)*(v(X) - 0.447)
Rz   Z    VSS  1e9
.ends ccii
