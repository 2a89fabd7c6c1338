* follow: CCII X follows Y into 100 kohm
* ----------------------------------------------------------------------------
* follow.sp: Vx against Vy over +-60 mV, X loaded
* ----------------------------------------------------------------------------
* VAG comes from a stand-in until the bias block exists: a DTMOS replica of
* M1 (six kit fingers) fed by an ideal 100 nA sink. The load and the Y source
* return to a stiff source set to VAG's value at Vy = 0.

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
Vy    y    ref  0    ac 1
Vmeas vdd  vdut 0
Xdut  vdut 0    x    y    z    ccii
Rload x    ref  100k
Vz    z    ref  0

.control
set num_threads=1
op
let vag0 = v(vag)
alter vref dc = vag0

* sweep, point 6 is Vy = 0
dc vy -0.06 0.06 0.01
let iq = 1e6*i(vmeas)[6]
let vag_mv = 1000*v(vag)[6]
let x0 = v(x)[6]
let y0 = v(y)[6]
let low = 0
foreach k 0 2 4
  let step_x = v(x)[$k] - x0
  let step_y = v(y)[$k] - y0
  let e = 100*abs((step_x - step_y)/step_x)
  if e > low
    let low = e
  end
end
let high = 0
foreach k 8 10 12
  let step_x = v(x)[$k] - x0
  let step_y = v(y)[$k] - y0
  let e = 100*abs((step_x - step_y)/step_x)
  if e > high
    let high = e
  end
end
let worst = low
if high > low
  let worst = high
end

echo "err_pct = $&worst"
echo "err_low_pct = $&low"
echo "err_high_pct = $&high"
echo "vag_mv = $&vag_mv"
echo "iq_ua = $&iq"

* X output resistance, loaded against open, at 1 Hz
ac lin 1 1 1
let loaded = mag(v(x))
alter rload r = 1e12
ac lin 1 1 1
let open = mag(v(x))
let rx = 100*(open/ac1.loaded - 1)
let gain_open = open
echo "rx_kohm = $&rx"
echo "gain_open = $&gain_open"
.endc
.end
