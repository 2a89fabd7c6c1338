* zout: VAG buffer operating point and output impedance by current injection
* ----------------------------------------------------------------------------
* zout.sp: offset, supply current and |Z| of VAG at 10 kHz
* ----------------------------------------------------------------------------
* The reference stand-in Bib sinks ib out of the IB pin and turns off
* below a few tens of mV, like the nfet mirror it stands for.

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

* test current
Iinj  0     vag   0     ac 1

.control
set num_threads=1
op
let vag_mv    = 1000*v(vag)
let vagr_mv   = 1000*v(vagr)
let offset_mv = 1000*(v(vag) - v(vagr))
let supply_ua = -1e6*i(vbuf)
let ib_mv     = 1000*v(ib)
let n_mv      = 1000*v(xbuf.x0.n)
let s_mv      = 1000*v(xbuf.x0.s)
let da_mv     = 1000*v(xbuf.x0.da)
echo "vag_mv = $&vag_mv"
echo "vagr_mv = $&vagr_mv"
echo "offset_mv = $&offset_mv"
echo "supply_ua = $&supply_ua"
echo "ib_mv = $&ib_mv"
echo "n_mv = $&n_mv"
echo "s_mv = $&s_mv"
echo "da_mv = $&da_mv"

ac dec 20 10 10meg
let z = mag(v(vag))
meas ac z10k find z at=10k
meas ac z100 find z at=100
let zpeak = vecmax(z)
echo "zpeak = $&zpeak"
.endc
.end
