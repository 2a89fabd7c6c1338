* offset: CCII X against Y at VAG into 100 kohm
* ----------------------------------------------------------------------------
* offset.sp: Vx - Vy at Vy = VAG, X loaded
* ----------------------------------------------------------------------------
* VAG stand-in, load and stiff reference are those of follow.sp. Each run is
* one mismatch sample and prints one vos_mv.

* supply and VAG stand-in
Vdd   vdd  0    {vdd}
Xr0   vag  vag  vdd  vag  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
Xr1   vag  vag  vdd  vag  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
Xr2   vag  vag  vdd  vag  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
Xr3   vag  vag  vdd  vag  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
Xr4   vag  vag  vdd  vag  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
Xr5   vag  vag  vdd  vag  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
Iref  vag  0    100n

* device under test
Vref  ref  0    0.25
Vy    y    ref  0
Xdut  vdd  0    x    y    z    ccii
Rload x    ref  100k
Vz    z    ref  0

.control
set num_threads=1
op
let vag0 = v(vag)
alter vref dc = vag0

* Vy = VAG
op
let vos = 1000*(v(x) - v(y))
let vag_mv = 1000*v(vag)
echo "vos_mv = $&vos"
echo "vag_mv = $&vag_mv"
.endc
.end
