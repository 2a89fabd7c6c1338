* loop_gain: X loop gain of the CCII, broken at the gate of M1
* ----------------------------------------------------------------------------
* loop_gain.sp: loop gain and crossover with the biquad X load
* ----------------------------------------------------------------------------
* The gate and well of M1 are a port of their own (XG). A 1 GH inductor
* closes the loop at DC and a 1 F capacitor injects the test signal above
* 1 Hz, so T = -v(x)/v(xg).

* supply and VAG stand-in
Vdd   vdd  0    {vdd}
Xvag  vdd  vag  vag_standin
Eref  ref  0    vag  0    1

* device under test, biquad X load
Vy    y    ref  0
Xdut  vdd  0    x    y    z    vag  xg   ccii
Lb    x    xg   1e9
Cb    xg   t    1
Vt    t    0    0    ac 1
R1    x    o1   {xload_r}
C1    o1   ref  {xload_c}
Vz    z    ref  0

.control
set num_threads=1
op
ac dec 40 10 100meg
let tm = mag(-v(x)/v(xg))
let tp = 180/pi*cph(-v(x)/v(xg))
meas ac fc when tm=1 fall=1
meas ac phase find tp when tm=1 fall=1
let fc_khz = fc/1000
let pm = 180 + phase
echo "fc_khz = $&fc_khz"
echo "pm_deg = $&pm"
.endc
.end
