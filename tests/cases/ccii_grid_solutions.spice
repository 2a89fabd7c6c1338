* ----------------------------------------------------------------------------
* ccii_grid_solutions.spice: three open-X solutions on the 2 mV grid
* ----------------------------------------------------------------------------
* The current X sinks is a cubic of Vx with zeros at low (a parameter),
* 200 and 446 mV, each a point of the 2 mV grid of openx.sp, where the
* forced current is exactly zero.

.subckt ccii VDD VSS X Y Z VAG
Bx   X    VSS  I = 1e-3*(v(X) - low)*(v(X) - 0.200)*(v(X) - 0.446)
Rz   Z    VSS  1e9
.ends ccii
