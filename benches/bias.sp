* bias: supply current of the bias block over 0.4 to 0.6 V
* ----------------------------------------------------------------------------
* bias.sp: supply change, supply current and VAG at one corner
* ----------------------------------------------------------------------------
* The change is the largest deviation over the sweep from the current at
* the corner's own supply, with its sign. VAG carries no load.

Vdd   vdd  0    {vdd}
Xbias vdd  0    vag  vag  bias

.control
set num_threads=1

* running point
op
let idd0 = -i(vdd)
let iddv = 1e6*idd0
let vagv = 1000*v(vag)
set idd_own = $&idd0
echo "idd_ua = $&iddv"
echo "vag_mv = $&vagv"

* supply change
dc vdd 0.4 0.6 0.01
let deviation = 100*(-i(vdd)/$idd_own - 1)
let high = vecmax(deviation)
let low = vecmin(deviation)
if abs(low) > abs(high)
  let change = low
else
  let change = high
end
echo "change_pct = $&change"
.endc
.end
