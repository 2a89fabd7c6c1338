* bias_startup: bias block from a supply ramp
* ----------------------------------------------------------------------------
* bias_startup.sp: supply current and VAG after a ramp from 0, two loads
* ----------------------------------------------------------------------------
* The supply ramps from 0 to {vdd} in 100 us and holds to 3 ms. The light
* load is 2 pF. The heavy load adds 70 pF and 250 kohm to 50 mV above the
* running VAG, the largest load of the biquad's modes. Each figure is the
* end value against the running point, and the worse of the two loads.

Vdd   vdd  0    dc {vdd} pwl(0 0 100u {vdd})
Xbias vdd  0    vag  vag  bias
Cext  vag  0    2p
Rload vag  ret  1e12
Vret  ret  0    0

.control
set num_threads=1

* running point, light load
op
let idd0 = -i(vdd)
let vag0 = v(vag)
set idd_own = $&idd0
set vag_own = $&vag0
let vret = vag0 + 0.05
set vret_own = $&vret

* light load
tran 0.5u 3m 0 5u
let last = length(time) - 1
let idd_light = 100*(-i(vdd)[last]/$idd_own - 1)
let vag_light = 100*(v(vag)[last]/$vag_own - 1)
set light_idd = $&idd_light
set light_vag = $&vag_light
echo "start_light_idd_pct = $light_idd"
echo "start_light_vag_pct = $light_vag"

* heavy load, against its own running point
alter cext 72p
alter rload 250k
alter vret dc = $vret_own
op
let idd1 = -i(vdd)
let vag1 = v(vag)
set idd_heavy = $&idd1
set vag_heavy = $&vag1
tran 0.5u 3m 0 5u
let last = length(time) - 1
let idd_end = 100*(-i(vdd)[last]/$idd_heavy - 1)
let vag_end = 100*(v(vag)[last]/$vag_heavy - 1)
echo "start_heavy_idd_pct = $&idd_end"
echo "start_heavy_vag_pct = $&vag_end"

* worse of the two
let idd_light = $light_idd
let vag_light = $light_vag
if abs(idd_end) > abs(idd_light)
  let idd_worst = idd_end
else
  let idd_worst = idd_light
end
if abs(vag_end) > abs(vag_light)
  let vag_worst = vag_end
else
  let vag_worst = vag_light
end
echo "start_idd_pct = $&idd_worst"
echo "start_vag_pct = $&vag_worst"
.endc
.end
