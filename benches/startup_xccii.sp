* startup_xccii: mode ii from 0.3 and 1 ms supply ramps, CCII as laid out
* ----------------------------------------------------------------------------
* startup_xccii.sp: VO1 and VO2 against VAG 8 to 9 ms after the ramp
* ----------------------------------------------------------------------------
* The wiring of bandpass_xccii.sp: the filter of netlist/biquad_xccii.spice,
* whose CCII the sign-off gives its extracted netlist, V1 and V2 on the
* bias block's VAG net, V3 through 10 kohm from a quiet source on VAG, and
* 1 pF on VO1 and VO2. Every node starts at 0 V and the supply ramps to
* {vdd} in tramp.
*
* run_mv is the largest deviation of VO1 or VO2 from VAG in the last 1 ms
* of the 9 ms after either ramp. bandpass_run.sp calls an output more than
* 40 mV from VAG the latch, so the running state reads under 40 mV. A run
* whose VO1 or VO2 strays more than twice VDD from VSS is run again with a
* 1 us step, as in startup.sp, and retries counts those runs.
.option method=gear

.include ../netlist/biquad_xccii.spice

.param tramp=300u

* supply and bias
Vdd   vdd  0    dc 0 pwl(0 0 {tramp} {vdd})
Xbias vdd  0    vag  hold bias

* device under test, V1 and V2 on the VAG net
Vsig  v3s  vag  0
Rsig  v3s  v3   10k
Xdut  vdd  0    vag  vag  vag  v3   vo1  vo2  x    ap   hold biquad_xccii
Cvo1  vo1  0    1p
Cvo2  vo2  0    1p

.control
set num_threads=1
save v(vo1) v(vo2) v(vag) v(vdd)
let worst = 0
let retries = 0

foreach ramp 300u 1m
  alterparam tramp = $ramp
  if $ramp eq 300u
    let tramp = 300u
  else
    let tramp = 1m
  end
  let tfrom = tramp + 8m
  let tend = tramp + 9m
  reset
  tran 2u $&tend 0 5u uic
  let vtop = 2*vecmax(v(vdd))
  if (vecmax(abs(v(vo1))) > vtop) or (vecmax(abs(v(vo2))) > vtop)
    tran 1u $&tend 0 1u uic
    let retries = retries + 1
  end

  foreach out vo1 vo2
    let dev = 1000*(v($out) - v(vag))
    meas tran high max dev from=$&tfrom to=$&tend
    meas tran low min dev from=$&tfrom to=$&tend
    let off = abs(high)
    if abs(low) > off
      let off = abs(low)
    end
    echo "{$out}_{$ramp}_mv = $&off"
    if off > worst
      let worst = off
    end
  end
end
echo "run_mv = $&worst"
echo "retries = $&retries"
.endc
.end
