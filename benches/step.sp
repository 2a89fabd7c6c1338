* step: CCII X loop with the filter's R1 and C1 on X
* ----------------------------------------------------------------------------
* step.sp: small step on Y, X loaded by 1.6 Mohm and 10 pF
* ----------------------------------------------------------------------------
* X carries R1 in series with C1, as in the biquad, so the X loop has no DC
* load. VAG comes from the same stand-in as in follow.sp. A latched or
* ringing loop shows as a large ring_mv.

* supply and VAG stand-in
Vdd   vdd  0    {vdd}
Xr0   vag  vag  vdd  vag  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
Xr1   vag  vag  vdd  vag  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
Xr2   vag  vag  vdd  vag  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
Xr3   vag  vag  vdd  vag  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
Xr4   vag  vag  vdd  vag  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
Xr5   vag  vag  vdd  vag  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
Iref  vag  0    100n

* device under test, 5 mV step at 20 us
Vref  ref  0    0.25
Vy    y    ref  pwl(0 0 20u 0 21u 5m)
Xdut  vdd  0    x    y    z    ccii
R1    x    o1   1.6meg
C1    o1   ref  10p
Vz    z    ref  0

.control
set num_threads=1
op
let vag0 = v(vag)
alter vref dc = vag0
tran 0.1u 400u
meas tran x_before find v(x) at=19u
meas tran x_final  avg  v(x) from=350u to=400u
meas tran x_peak   max  v(x) from=20u  to=400u
meas tran x_low    min  v(x) from=250u to=400u
meas tran x_high   max  v(x) from=250u to=400u
let overshoot = 100*(x_peak - x_final)/(x_final - x_before)
let ring = 1000*(x_high - x_low)
let final_err = 1000*(x_final - x_before - 5m)
echo "overshoot_pct = $&overshoot"
echo "ring_mv = $&ring"
echo "step_err_mv = $&final_err"
.endc
.end
