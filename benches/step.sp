* step: CCII X loop with the biquad's R1 and C1 on X
* ----------------------------------------------------------------------------
* step.sp: 5 mV step on Y, biquad X load
* ----------------------------------------------------------------------------
* X carries R1 in series with C1, as in the biquad, so the X loop has no DC
* load. A ringing loop shows in ring_mv, a dead or latched one in step_err_mv.
* The overshoot is taken in % of the 5 mV Y step, so a dead follower still
* prints its step error.

* supply and bias
Vdd   vdd  0    {vdd}
Xbias vdd  0    vag  vag  bias
Eref  ref  0    vag  0    1

* device under test, 5 mV step at 20 us
.include xload.sp
Vy    y    ref  pwl(0 0 20u 0 21u 5m)
Xdut  vdd  0    x    y    z    vag  ccii
R1    x    o1   {xload_r}
C1    o1   ref  {xload_c}
Vz    z    ref  0

.control
set num_threads=1
tran 0.1u 400u
meas tran x_before find v(x) at=19u
meas tran x_final  avg  v(x) from=350u to=400u
meas tran x_peak   max  v(x) from=20u  to=400u
meas tran x_low    min  v(x) from=250u to=400u
meas tran x_high   max  v(x) from=250u to=400u
let overshoot = 100*(x_peak - x_final)/5m
let ring = 1000*(x_high - x_low)
let final_err = 1000*(x_final - x_before - 5m)
echo "overshoot_pct = $&overshoot"
echo "ring_mv = $&ring"
echo "step_err_mv = $&final_err"
.endc
.end
