* startup: VAG buffer after a supply ramp from 0
* ----------------------------------------------------------------------------
* startup.sp: VAG, VAGR and supply current at the end of a 100 us ramp
* ----------------------------------------------------------------------------

* supplies ramped together, replica and reference stand-ins
Vdd   vdd   0     pwl(0 0 100u {vdd})
Vbuf  vddb  0     pwl(0 0 100u {vdd})
Xrep  vdd   vagr  vag_replica
.include replica.sp
Bib   ib    0     I = {ib}*(1-exp(-max(v(ib),0)/10m))

* device under test
.include buffer.sp
Xbuf  vddb  0     vagr  vag   ib    vag_buffer

* load, Rload returns to VAGR + dvload
Cext  vag   0     {cext}
Rload vag   lsrc  {rload}
Elref lref  0     vagr  0     1
Vlsrc lsrc  lref  {dvload}

.control
set num_threads=1
tran 0.5u 3m uic
meas tran vag_end find v(vag) at=3m
meas tran vagr_end find v(vagr) at=3m
meas tran tail pp v(vag) from=2.5m to=3m
let supply = -1e6*i(vbuf)
meas tran supply_end find supply at=3m
let vag_end_mv  = 1000*vag_end
let vagr_end_mv = 1000*vagr_end
let tail_uv     = 1e6*tail
let away        = abs(v(vag) - vag_end) gt 0.05*vag_end
let settle_us   = 1e6*vecmax(away*time)
echo "vag_end_mv = $&vag_end_mv"
echo "vagr_end_mv = $&vagr_end_mv"
echo "tail_uv = $&tail_uv"
echo "supply_end_ua = $&supply_end"
echo "settle_us = $&settle_us"
.endc
.end
