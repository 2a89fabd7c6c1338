* startup: biquad from a supply ramp, six modes with quiet inputs
* ----------------------------------------------------------------------------
* startup.sp: VO1 and VO2 against VAG after a ramp from 0
* ----------------------------------------------------------------------------
* The modes are those of "Realization of Universal Biquad Using Ultra Low
* Power DT-MOS Based CCII" (section IV). A driven input is quiet: it hangs
* on an ideal follower of VAG, as a source stage biased at VAG would. An
* input that the mode leaves unused is tied to the VAG net and loads the
* buffer. Mode v ties AP to X. Each wiring is a pair of resistors of 1 ohm
* and 1 Mohm, swapped by alterparam between the runs. Both ends of an open
* one sit at VAG, so it carries no current; with 1 Gohm the transient
* diverged in some runs under the kit's compatibility mode.
*
* Every node starts at 0 V and the supply ramps to {vdd} in tramp. The
* bias block holds Y at VAG until its POR falls below VAG, release_ms after
* the end of the ramp, and the last 2 ms of each run start 7 ms after
* that end. The settle figure of one output is the larger of its largest
* deviation from VAG and its peak-to-peak over those 2 ms, so it includes
* the final deviation. settle_mv is the worst output, mode and ramp, and
* release_ms the latest release. A POR that stays above VAG prints a
* release of -1.
*
* A last run in mode vi, the one that drives V1 and V3, takes the fast
* ramp, lets the filter settle, drives both inputs to VDD from 7.1 to
* 7.6 ms and to VSS from 8.1 to 8.6 ms, and gives recovery_mv, the settle
* figure of the 2 ms from 9.6 ms.

* Under the kit's compatibility mode a few runs left VO1 alone at volts
* to kV beyond the rails, at a corner and mode that moved with the netlist
* and the integration rule: VO1 hangs on C1 and the xhigh_po bodies of R1,
* whose value is an expression of their voltage. A run whose VO1 or VO2
* strays more than twice VDD from VSS is run again with a 1 us step, and
* retries counts those runs. A second stray run keeps its figures.
.option method=gear

.param tramp=100u
.param on=1 off=1e6
.param drive1=0 drive2=0 drive3=1 apx=0 kick=0

* supply and bias
Vdd   vdd  0    dc 0 pwl(0 0 {tramp} {vdd})
Xbias vdd  0    vag  hold bias
Bref  ref  0    v = {kick} > 0.5 && time > 7.1m && time < 7.6m ? v(vdd) : {kick} > 0.5 && time > 8.1m && time < 8.6m ? 0 : v(vag)

* inputs, to the follower when driven, else to VAG
R1ref v1   ref  {drive1 > 0.5 ? on : off}
R1vag v1   vag  {drive1 > 0.5 ? off : on}
R2ref v2   ref  {drive2 > 0.5 ? on : off}
R2vag v2   vag  {drive2 > 0.5 ? off : on}
R3ref v3   ref  {drive3 > 0.5 ? on : off}
R3vag v3   vag  {drive3 > 0.5 ? off : on}
Rap   ap   x    {apx > 0.5 ? on : off}

* device under test
Xdut  vdd  0    vag  v1   v2   v3   vo1  vo2  x    ap   hold biquad

.control
set num_threads=1
save v(vo1) v(vo2) v(vag) v(xbias.por)
let worst = 0
let latest = 0
let retries = 0

* driven inputs and AP strap of modes i to vi
compose drive1v values 1 0 0 1 1 1
compose drive2v values 0 0 1 1 1 0
compose drive3v values 0 1 0 0 0 1
compose apxv    values 0 0 0 0 1 0

foreach ramp 100u 1m
  alterparam tramp = $ramp
  if $ramp eq 100u
    let tramp = 100u
  else
    let tramp = 1m
  end
  let tfrom = tramp + 7m
  let tend = tfrom + 2m
  let k = 0
  foreach mode i ii iii iv v vi
    let setting = drive1v[k]
    alterparam drive1 = $&setting
    let setting = drive2v[k]
    alterparam drive2 = $&setting
    let setting = drive3v[k]
    alterparam drive3 = $&setting
    let setting = apxv[k]
    alterparam apx = $&setting
    reset
    tran 2u $&tend 0 5u uic
    let vtop = 2*vecmax(v(vdd))
    if (vecmax(abs(v(vo1))) > vtop) or (vecmax(abs(v(vo2))) > vtop)
      tran 1u $&tend 0 1u uic
      let retries = retries + 1
    end

    let mode_worst = 0
    foreach out vo1 vo2
      let dev = v($out) - v(vag)
      meas tran high max dev from=$&tfrom to=$&tend
      meas tran low min dev from=$&tfrom to=$&tend
      let settle = 1000*(high - low)
      if 1000*abs(high) > settle
        let settle = 1000*abs(high)
      end
      if 1000*abs(low) > settle
        let settle = 1000*abs(low)
      end
      let final = 1000*dev[length(dev) - 1]
      echo "{$out}_{$mode}_{$ramp}_end_mv = $&final"
      if settle > mode_worst
        let mode_worst = settle
      end
    end
    echo "settle_{$mode}_{$ramp}_mv = $&mode_worst"
    if mode_worst > worst
      let worst = mode_worst
    end

    let release = -1
    let last = length(v(vag)) - 1
    if v(xbias.por)[last] < v(vag)[last]
      meas tran por_at when v(xbias.por)=v(vag) fall=last
      let release = 1000*(por_at - tramp)
    end
    echo "release_{$mode}_{$ramp}_ms = $&release"
    if (release < 0) or ((latest >= 0) and (release > latest))
      let latest = release
    end
    let k = k + 1
  end
end
echo "settle_mv = $&worst"
echo "release_ms = $&latest"

* recovery from the rails, mode vi
alterparam tramp = 100u
alterparam drive1 = 1
alterparam drive2 = 0
alterparam drive3 = 1
alterparam apx = 0
alterparam kick = 1
reset
tran 2u 11.6m 0 5u uic
let vtop = 2*vecmax(v(vdd))
if (vecmax(abs(v(vo1))) > vtop) or (vecmax(abs(v(vo2))) > vtop)
  tran 1u 11.6m 0 1u uic
  let retries = retries + 1
end
let recovery = 0
foreach out vo1 vo2
  let dev = v($out) - v(vag)
  meas tran high max dev from=9.6m to=11.6m
  meas tran low min dev from=9.6m to=11.6m
  let settle = 1000*(high - low)
  if 1000*abs(high) > settle
    let settle = 1000*abs(high)
  end
  if 1000*abs(low) > settle
    let settle = 1000*abs(low)
  end
  if settle > recovery
    let recovery = settle
  end
end
echo "recovery_mv = $&recovery"
echo "retries = $&retries"
.endc
.end
