* balance: current the free filter returns at VO2 near VAG, mode ii
* ----------------------------------------------------------------------------
* balance.sp: Z imbalance, X - VO2 and supply current at VO2 = VAG
* ----------------------------------------------------------------------------
* V1 and V2 sit on the VAG net and V3 on a follower of VAG. VO2 is forced
* through Rforce to VAG + Voff, Voff from -40 to +40 mV in 2 mV steps. The
* current that holds VO2 at VAG is the filter's imbalance there; each sign
* change of it within the window is one DC solution near VAG, and VO1
* (X, since R1 carries no DC) is read at the nearest one. The study
* writes the supply and instance lines, because the variants take VAG from
* the bias block or from an ideal source.

Eref   ref  0    vag  0    1
Rforce vo2  vf   1m
Ef     vf   vo   vag  0    1
Voff   vo   0    0

.control
set num_threads=1
dc voff -0.04 0.04 0.002
let cur = i(voff)
let points = length(cur)
let mid = 20
let imbalance = cur[mid] * 1e9
let offset = (v(x)[mid] - v(vo2)[mid]) * 1000
let supply = -i(vdd)[mid] * 1e6
let vagv = v(vag)[mid]
let count = 0
let nearest = 99
let vo1 = 99
let k = 1
while k < points
  let before = cur[k-1]
  let here = cur[k]
  if ((before lt 0) and (here ge 0)) or ((before gt 0) and (here le 0))
    let count = count + 1
    let at = 2 * k - 41
    if abs(at) lt abs(nearest)
      let nearest = at
      let vo1 = at + (v(x)[k] - v(vo2)[k]) * 1000
    end
  end
  let k = k + 1
end
echo "imbalance_na = $&imbalance"
echo "offset_mv = $&offset"
echo "idd_ua = $&supply"
echo "vag = $&vagv"
echo "solutions = $&count"
echo "nearest_mv = $&nearest"
echo "vo1_mv = $&vo1"
.endc
.end
