* follow_scan: CCII follow error against supply
* ----------------------------------------------------------------------------
* follow_scan.sp: follow error at every supply step
* ----------------------------------------------------------------------------
* Same stand-in, load and sweep as the follow bench. The model library loads
* once, and the control loop steps VDD from 0.30 to 0.60 V in 25 mV.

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
foreach mv 300 325 350 375 400 425 450 475 500 525 550 575 600
  let supply = $mv/1000
  alter vdd dc = supply
  op
  let vag0 = v(vag)
  alter vref dc = vag0

  * sweep, point 6 is Vy = 0
  dc vy -0.06 0.06 0.01
  let x0 = v(x)[6]
  let y0 = v(y)[6]
  let worst = 0
  foreach k 0 2 4 8 10 12
    let step_x = v(x)[$k] - x0
    let step_y = v(y)[$k] - y0
    let e = 100*abs((step_x - step_y)/step_x)
    if e > worst
      let worst = e
    end
  end
  echo "err_$mv = $&worst"
  destroy all
end
.endc
.end
