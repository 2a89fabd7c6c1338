* follow: CCII X follows Y into 100 kohm
* ----------------------------------------------------------------------------
* follow.sp: Vx against Vy over +-60 mV, X loaded
* ----------------------------------------------------------------------------
* The load and the Y source return to an ideal buffer of VAG, so the bias
* block carries no load current. The sweep runs outward from Vy = 0 in
* two halves, each point seeded by the last.

* supply and bias
Vdd   vdd  0    {vdd}
Xbias vdd  0    vag  vag  bias
Eref  ref  0    vag  0    1

* device under test
Vy    y    ref  0    ac 0
Vmeas vdd  vdut 0
Xdut  vdut 0    x    y    z    vag  ccii
Rload x    ref  100k
Vz    z    ref  0
Iinj  0    x    0    ac 0

.control
set num_threads=1

* operating point at Vy = 0
op
let iqv = 1e6*i(vmeas)
let vagv = 1000*v(vag)
let x0v = v(x)
let y0v = v(y)
set iq = $&iqv
set vag_mv = $&vagv
set x0 = $&x0v
set y0 = $&y0v

* error as |dX - dY| / |dY|, worst of each half
* The kit's hs mode would start every dc point cold. A dummy circuit read
* under mode a clears it for the two sweeps, as in openx.sp, so each point
* is seeded by the last; test bench3-9.2 holds the figures to a run without
* the mode.
set ngbehavior=a
circbyline * mode reset
circbyline rreset reset 0 1
circbyline .end
setcirc 2
dc vy 0 -0.06 -0.01
let lowv = vecmax(100*abs((v(x) - $x0 - (v(y) - $y0))/(v(y) - $y0 + 1e-30))[1,6])
set low = $&lowv
dc vy 0 0.06 0.01
set ngbehavior=hsa
let highv = vecmax(100*abs((v(x) - $x0 - (v(y) - $y0))/(v(y) - $y0 + 1e-30))[1,6])
let worst = max(highv, $low)
echo "err_pct = $&worst"
echo "err_low_pct = $low"
echo "err_high_pct = $&highv"
echo "vag_mv = $vag_mv"
echo "iq_ua = $iq"

* Rx from 1 A injected into X, the 100 kohm taken out. The real part
* keeps the sign of a latched, negative Rx.
alter vy ac = 0
alter iinj ac = 1
ac lin 1 1 1
let zx = real(v(x))
let rx = 1e-3/(1/zx - 1/100e3)
echo "rx_kohm = $&rx"

* Rx again from the loaded-against-open gain at 1 Hz
alter iinj ac = 0
alter vy ac = 1
ac lin 1 1 1
let loadedv = mag(v(x))
set loaded = $&loadedv
alter rload r = 1e12
ac lin 1 1 1
let gain_open = mag(v(x))
let rx_ratio = 100*(gain_open/$loaded - 1)
echo "rx_ratio_kohm = $&rx_ratio"
echo "gain_open = $&gain_open"
.endc
.end
