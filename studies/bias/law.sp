* law: bias reference against the law of the VAG stand-in
* ----------------------------------------------------------------------------
* law.sp: replica current, VAGR and supply change at one corner
* ----------------------------------------------------------------------------
* Device currents are read from one finger of each group, because the
* fingers of a group are identical and the subckt has no probes.

* supply and reference
Vdd   vdd  0    {vdd}
Xref  vdd  0    vagr ibn  bias_reference
.include reference.sp

.control
set num_threads=1
save all @m.xref.xrep0.msky130_fd_pr__pfet_01v8_lvt[id] @m.xref.xma0.msky130_fd_pr__pfet_01v8_lvt[id] @m.xref.xmu.msky130_fd_pr__nfet_01v8_lvt[id]

* operating point at the corner's supply
op
let irep = 12e9*abs(@m.xref.xrep0.msky130_fd_pr__pfet_01v8_lvt[id])
let iptat = 36e9*abs(@m.xref.xma0.msky130_fd_pr__pfet_01v8_lvt[id])
let istart = 1e9*abs(@m.xref.xmu.msky130_fd_pr__nfet_01v8_lvt[id])
let itot = -1e9*i(vdd)
let vagrv = 1000*v(vagr)
let ibnv = 1000*v(ibn)
let sxv = 1000*v(xref.sx)
let nrv = 1000*v(xref.nr)
let p2v = 1000*v(xref.p2)
let yv = 1000*v(xref.y)
let startv = 100*istart/irep
set irep0 = $&irep
set itot0 = $&itot
echo "irep_na = $&irep"
echo "iptat_na = $&iptat"
echo "itot_na = $&itot"
echo "vagr_mv = $&vagrv"
echo "ibn_mv = $&ibnv"
echo "sx_mv = $&sxv"
echo "nr_mv = $&nrv"
echo "p2_mv = $&p2v"
echo "y_mv = $&yv"
echo "start_pct = $&startv"

* supply change over 0.4 to 0.6 V against the corner's own supply
dc vdd 0.4 0.6 0.01
let reps = 12e9*abs(@m.xref.xrep0.msky130_fd_pr__pfet_01v8_lvt[id])
let tots = -1e9*i(vdd)
let repdev = 100*(reps/$irep0 - 1)
let totdev = 100*(tots/$itot0 - 1)
let rephi = vecmax(repdev)
let replo = vecmin(repdev)
let tothi = vecmax(totdev)
let totlo = vecmin(totdev)
echo "rep_change_hi_pct = $&rephi"
echo "rep_change_lo_pct = $&replo"
echo "tot_change_hi_pct = $&tothi"
echo "tot_change_lo_pct = $&totlo"
.endc
.end
