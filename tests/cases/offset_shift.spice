* ----------------------------------------------------------------------------
* offset_shift.spice: behavioural CCII with a fixed X offset
* ----------------------------------------------------------------------------
* X is Y plus the parameter offset, through an ideal source.

.subckt ccii VDD VSS X Y Z
Ex   xi   VSS  Y    VSS  1
Vo   X    xi   {offset}
Rz   Z    VSS  1e9
.ends ccii
