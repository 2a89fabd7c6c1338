* ramp: bias reference start-up from a supply ramp
* ----------------------------------------------------------------------------
* ramp.sp: zero-current state and VDD ramp from 0 at one corner
* ----------------------------------------------------------------------------
* The supply ramps from 0 to {vdd} in 100 us and holds for 2.9 ms. The zero
* state is looked for first, by an operating point started from VAGR at
* VDD and IBN at VSS.

* supply and reference
Vdd   vdd  0    dc {vdd} pwl(0 0 100u {vdd})
Xref  vdd  0    vagr ibn  bias_reference
.include reference.sp
.nodeset v(vagr)={vdd} v(ibn)=0 v(xref.sx)=0

.control
set num_threads=1
save all @m.xref.xrep0.msky130_fd_pr__pfet_01v8_lvt[id]

* operating point from the zero state
op
let izero = 12e9*abs(@m.xref.xrep0.msky130_fd_pr__pfet_01v8_lvt[id])
echo "izero_na = $&izero"

* ramp
tran 0.2u 3m 0 2u
let irepv = 12e9*abs(@m.xref.xrep0.msky130_fd_pr__pfet_01v8_lvt[id])
let last = length(irepv) - 1
let irepend = irepv[last]
let itotend = -1e9*i(vdd)[last]
let sxpeak = 1000*vecmax(v(xref.sx))
let sxend = 1000*v(xref.sx)[last]
let outside = abs(irepv/irepend - 1) gt 0.05
let settle = 1e6*vecmax(time*outside)
echo "ramp_irep_na = $&irepend"
echo "ramp_itot_na = $&itotend"
echo "ramp_sx_peak_mv = $&sxpeak"
echo "ramp_sx_end_mv = $&sxend"
echo "ramp_settle_us = $&settle"
.endc
.end
