* follow_hold: CCII X held into 100 kohm at the ends of the follow range
* ----------------------------------------------------------------------------
* follow_hold.sp: worst instantaneous follow error in time, Vy held
* ----------------------------------------------------------------------------
* The circuit of follow.sp in time: the load and the Y source return to an
* ideal buffer of VAG. From the operating point at Vy = 0, Vy moves to its
* value between 20 and 120 us and is held. X is read from 200 to 320 us,
* so a loop that rings or oscillates with M6 carrying the load current
* shows in the error. The offset X - Y at Vy = 0, taken at 19 us, is
* removed, as in the follow bench. A step of at most 0.25 us holds eight
* points a period of the 0.49 MHz oscillation seen at hot_hi, and the window
* two periods of the 17 kHz one seen at cold_lo.

* supply and bias
Vdd   vdd  0    {vdd}
Xbias vdd  0    vag  vag  bias
Eref  ref  0    vag  0    1

* device under test
.param vy_end=-60m
Vy    y    ref  pwl(0 0 20u 0 120u {vy_end})
Xdut  vdd  0    x    y    z    vag  ccii
Rload x    ref  100k
Vz    z    ref  0

.control
set num_threads=1
let worst = 0
let index = 0
foreach level -60m -45m 60m
  alterparam vy_end = $level
  reset
  tran 0.25u 320u 0 0.25u
  let dxy = v(x) - v(y)
  meas tran dxy0 find dxy at=19u
  let error = abs(dxy - dxy0) / abs($level) * 100
  meas tran err_max max error from=200u to=320u
  meas tran x_low min v(x) from=200u to=320u
  meas tran x_high max v(x) from=200u to=320u
  let swing = 1000 * (x_high - x_low)
  if index eq 0
    echo "err_n60_pct = $&err_max"
    echo "swing_n60_mv = $&swing"
  end
  if index eq 1
    echo "err_n45_pct = $&err_max"
    echo "swing_n45_mv = $&swing"
  end
  if index eq 2
    echo "err_p60_pct = $&err_max"
    echo "swing_p60_mv = $&swing"
  end
  if err_max gt worst
    let worst = err_max
  end
  let index = index + 1
end
echo "err_pct = $&worst"
.endc
.end
