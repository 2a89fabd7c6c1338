* bias_release: power-on hold of the bias block from a supply ramp
* ----------------------------------------------------------------------------
* bias_release.sp: how long POR holds after VAG is up, and when it lets go
* ----------------------------------------------------------------------------
* Only the size step runs this deck, on the schematic. The supply ramps from
* 0 to {vdd} in tramp with every node at 0 V. VAG carries the largest
* capacitance of the biquad's modes. The hold lets go when POR falls below
* VAG, because MH then has no gate drive. hold_ms counts from VAG at 95 %
* of its final value, release_ms from the end of the ramp. A POR that never
* falls below VAG within the run prints hold_ms and release_ms as -1. The size step
* sets tramp. HOLD ties to VAG, because no filter hangs on it here.

Vdd   vdd  0    dc 0 pwl(0 0 {tramp} {vdd})
Xbias vdd  0    vag  vag  bias
Cload vag  0    70p

.control
set num_threads=1
save v(vag) v(xbias.por)
tran 2u 8m 0 10u uic
let last = length(v(vag)) - 1
let vag_up = 0.95*v(vag)[last]
meas tran vag_at when v(vag)=vag_up rise=last
let hold = -1
let release = -1
if v(xbias.por)[last] < v(vag)[last]
  meas tran por_at when v(xbias.por)=v(vag) fall=last
  let hold = 1000*(por_at - vag_at)
  let release = 1000*(por_at - @vdd[pwl][2])
end
echo "hold_ms = $&hold"
echo "release_ms = $&release"
.endc
.end
