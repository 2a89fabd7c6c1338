* offset: CCII X against Y at VAG into 100 kohm
* ----------------------------------------------------------------------------
* offset.sp: Vx - Vy at Vy = VAG, X loaded
* ----------------------------------------------------------------------------
* Bias, load and buffered reference are those of follow.sp. Each run is
* one mismatch sample and prints one vos_mv.

* supply and bias
Vdd   vdd  0    {vdd}
Xbias vdd  0    vag  vag  bias
Eref  ref  0    vag  0    1

* device under test
Vy    y    ref  0
Xdut  vdd  0    x    y    z    vag  ccii
Rload x    ref  100k
Vz    z    ref  0

.control
set num_threads=1
op
let vos = 1000*(v(x) - v(y))
let vag_mv = 1000*v(vag)
echo "vos_mv = $&vos"
echo "vag_mv = $&vag_mv"
.endc
.end
