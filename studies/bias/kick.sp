* kick: VAG buffer at rest after a small charge kick on VAG
* ----------------------------------------------------------------------------
* kick.sp: peak deviation, settling and late deviation after 0.2 pC
* ----------------------------------------------------------------------------
* A stable loop has forgotten the kick long before 1 ms. One that rings up
* shows as a late peak-to-peak at least as large as the kick.

* supplies, replica and reference stand-ins
Vdd   vdd   0     {vdd}
Vbuf  vddb  0     {vdd}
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

* kick of 0.2 uA for 1 us at 100 us
Ikick 0     vag   pulse(0 0.2u 100u 0.1u 0.1u 1u 10)

.control
set num_threads=1
tran 0.1u 1.5m
meas tran base find v(vag) at=99u
let deviation = abs(v(vag) - base)
meas tran kick_peak max deviation from=100u to=400u
meas tran late pp v(vag) from=1m to=1.5m
let kick_mv = 1000*kick_peak
let late_uv = 1e6*late
let over    = deviation gt 0.1*kick_peak
let settle_us = 1e6*(vecmax(over*time) - 100u)
echo "kick_mv = $&kick_mv"
echo "late_uv = $&late_uv"
echo "settle_us = $&settle_us"
.endc
.end
