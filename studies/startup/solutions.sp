* solutions: DC solutions of the biquad in mode ii, VO2 forced
* ----------------------------------------------------------------------------
* solutions.sp: sign changes of the current that holds VO2 over 0 to VDD
* ----------------------------------------------------------------------------
* V1 and V2 are tied to VAG and V3 hangs on a follower of VAG, as in mode ii
* with a quiet input. VO2 is forced through Rforce from 0 to VDD in 2 mV
* steps. Every sign change of the forcing current is one DC solution of the
* free filter, and a current of exactly zero on a grid point counts once.
* The study writes the instance lines, because the pins of the bias and
* biquad cells differ between netlists.

Vdd   vdd  0    {vdd}
Eref  ref  0    vag  0    1
Rforce vo2 vf   1m
Vf    vf   0    0

.control
set num_threads=1
op
let vmaxv = v(vdd)
set vmax = $&vmaxv
dc vf 0 $vmax 2m
let cur = i(vf)
let points = length(cur)
let count = 0
if cur[0] eq 0
  let count = 1
end
let k = 1
while k < points
  let before = cur[k-1]
  let here = cur[k]
  if ((before lt 0) and (here ge 0)) or ((before gt 0) and (here le 0))
    let count = count + 1
  end
  let k = k + 1
end
echo "solutions = $&count"
.endc
.end
