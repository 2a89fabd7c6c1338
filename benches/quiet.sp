* quiet: CCII X loop at rest after a small kick, biquad X load
* ----------------------------------------------------------------------------
* quiet.sp: X deviation late after a 1 mV, 1 us kick on Y
* ----------------------------------------------------------------------------
* A stable loop has forgotten the kick after 500 us. An unstable one grows
* from it into a limit cycle, which shows as the peak-to-peak of X.

* supply and bias
Vdd   vdd  0    {vdd}
Xbias vdd  0    vag  vag  bias
Eref  ref  0    vag  0    1

* device under test, kick at 20 us
.include xload.sp
Vy    y    ref  pwl(0 0 20u 0 20.1u 1m 21u 1m 21.1u 0)
Xdut  vdd  0    x    y    z    vag  ccii
R1    x    o1   {xload_r}
C1    o1   ref  {xload_c}
Vz    z    ref  0

.control
set num_threads=1
tran 0.2u 1m
meas tran x_low  min v(x) from=0.5m to=1m
meas tran x_high max v(x) from=0.5m to=1m
let quiet = 1000*(x_high - x_low)
echo "quiet_mv = $&quiet"
.endc
.end
