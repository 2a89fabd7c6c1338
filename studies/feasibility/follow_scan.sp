* follow_scan: CCII follow error against supply
* ----------------------------------------------------------------------------
* follow_scan.sp: follow error at every supply step
* ----------------------------------------------------------------------------
* Same stand-in, load and sweeps as the follow bench. The model library loads
* once, and the control loop steps VDD from 0.30 to 0.60 V in 25 mV.

* supply and VAG stand-in
Vdd   vdd  0    {vdd}
Xvag  vdd  vag  vag_standin
.include vag_standin.sp
Eref  ref  0    vag  0    1

* device under test
Vy    y    ref  0
Xdut  vdd  0    x    y    z    vag  ccii
Rload x    ref  100k
Vz    z    ref  0

.control
set num_threads=1
foreach mv 300 325 350 375 400 425 450 475 500 525 550 575 600
  let supply = $mv/1000
  alter vdd dc = supply
  alter vy dc = 0
  op
  let x0v = v(x)
  let y0v = v(y)
  set x0 = $&x0v
  set y0 = $&y0v

  * outward from Vy = 0, error as |dX - dY| / |dY|
  dc vy 0 -0.06 -0.01
  let lowv = vecmax(100*abs((v(x) - $x0 - (v(y) - $y0))/(v(y) - $y0 + 1e-30))[1,6])
  set low = $&lowv
  dc vy 0 0.06 0.01
  let highv = vecmax(100*abs((v(x) - $x0 - (v(y) - $y0))/(v(y) - $y0 + 1e-30))[1,6])
  let worst = max(highv, $low)
  echo "err_$mv = $&worst"
  destroy all
end
.endc
.end
