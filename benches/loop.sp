* loop: CCII X loop bandwidth and margin with the biquad's R1 and C1 on X
* ----------------------------------------------------------------------------
* loop.sp: closed-loop Vx/Vy, its -3 dB frequency and peaking
* ----------------------------------------------------------------------------
* The X loop closes inside the cell, so it cannot be broken here. The margin
* is read from the closed-loop response H = V(x)/V(y) instead. The peak Mp of
* |H| over its 10 Hz value gives the damping of the equivalent second-order
* loop, Mp = 1/(2 zeta sqrt(1 - zeta^2)), and that damping gives
* PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)).
*
* A response without peaking has zeta of 0.707 or more. Mp is then taken as
* 1, which reports 65.5 deg as a lower bound of the margin.
*
* Figures are printed only for a working follower. X must sit within 50 mV
* of Y and the 10 Hz gain within 0.2 of 1, because a starved or latched
* stage shows no peaking and would otherwise read as the 65.5 deg bound.

* supply and bias
Vdd   vdd  0    {vdd}
Xbias vdd  0    vag  vag  bias
Eref  ref  0    vag  0    1

* device under test, biquad X load
.include xload.sp
Vy    y    ref  0    ac 1
Xdut  vdd  0    x    y    z    vag  ccii
R1    x    o1   {xload_r}
C1    o1   ref  {xload_c}
Vz    z    ref  0

.control
set num_threads=1

* operating point
op
let x_off = 1000*abs(v(x) - v(y))
if x_off > 50
  echo "loop: X sits $&x_off mV away from Y, no figures"
  quit
end

* closed-loop response
ac dec 100 10 100meg
let h = mag(v(x)/v(y))
let gain_low = h[0]
echo "gain_low = $&gain_low"
if abs(gain_low - 1) > 0.2
  echo "loop: X does not follow Y, no figures"
  quit
end
let hdb = db(h/gain_low)
meas ac f3db when hdb=-3 fall=1
let bw = f3db/1000
let mp = vecmax(h)/gain_low
if mp < 1
  let mp = 1
end

* equivalent damping and margin
let zeta2 = (1 - sqrt(1 - 1/(mp*mp)))/2
let pm = 180/pi*atan(2*sqrt(zeta2)/sqrt(sqrt(1 + 4*zeta2*zeta2) - 2*zeta2))
let peak = db(mp)
echo "bw_khz = $&bw"
echo "pm_deg = $&pm"
echo "peak_db = $&peak"
.endc
.end
