* biquad_quiet: biquad mode ii at rest after a small kick
* ----------------------------------------------------------------------------
* biquad_quiet.sp: VO1 and VO2 deviation late after a 1 mV, 1 us kick
* ----------------------------------------------------------------------------
* A stable filter has forgotten the kick after 1 ms. An X loop that the
* filter's load makes oscillate grows from it into a limit cycle.

* supply and bias
Vdd   vdd  0    {vdd}
Xbias vdd  0    vag  hold bias
Eref  ref  0    vag  0    1

* device under test, kick on V3 at 20 us
V3    v3   ref  pwl(0 0 20u 0 20.1u 1m 21u 1m 21.1u 0)
Xdut  vdd  0    vag  ref  ref  v3   vo1  vo2  x    ap   hold biquad

* hold for the first operating point, released for the second
.param rhold=1 a_set=0 b_set=0 cm_set=0 vo_set=0 vag_set=0
Rhold vo2  ref  {rhold}
.nodeset v(xdut.xccii.a)={a_set} v(xdut.xccii.b)={b_set} v(xdut.xccii.cm)={cm_set}
.nodeset v(vo1)={vo_set} v(vo2)={vo_set} v(x)={vo_set} v(vag)={vag_set}

* bias block nodes, held alike for the second solve
.param bias_vagr=0 bias_p2=0 bias_nr=0 bias_ibn=0 bias_y=0 bias_sx=0 bias_ib=0 bias_s=0 bias_da=0 bias_db=0 bias_pa=0 bias_n=0 bias_cm=0
.nodeset v(xbias.vagr)={bias_vagr} v(xbias.p2)={bias_p2} v(xbias.nr)={bias_nr} v(xbias.ibn)={bias_ibn} v(xbias.y)={bias_y} v(xbias.sx)={bias_sx} v(xbias.ib)={bias_ib}
.nodeset v(xbias.s)={bias_s} v(xbias.da)={bias_da} v(xbias.db)={bias_db} v(xbias.pa)={bias_pa} v(xbias.n)={bias_n} v(xbias.cm)={bias_cm}

.control
set num_threads=1

* Solved from scratch, the operating point lands in the latch. It is
* solved once with VO2 held at VAG through 1 ohm, and again from that
* solution as nodesets, VAG and the bias block's nodes among them, with
* the hold raised to 1e15 ohm.
op
let a_hold = v(xdut.xccii.a)
let b_hold = v(xdut.xccii.b)
let cm_hold = v(xdut.xccii.cm)
let vo_hold = v(vo2)
let vag_hold = v(vag)
alterparam rhold = 1e15
alterparam a_set = $&a_hold
alterparam b_set = $&b_hold
alterparam cm_set = $&cm_hold
alterparam vo_set = $&vo_hold
alterparam vag_set = $&vag_hold
foreach net vagr p2 nr ibn y sx ib s da db pa n cm
  let bias_hold = v(xbias.$net)
  alterparam bias_$net = $&bias_hold
end
reset

* released operating point and latch signatures
op
let a_high = v(vdd) - v(xdut.xccii.a)
let b_low  = v(xdut.xccii.b)
let vo1_off = abs(v(vo1) - v(vag))
let vo2_off = abs(v(vo2) - v(vag))
let latched = (a_high lt 0.05) or (b_low lt 0.05) or (vo1_off gt 0.04) or (vo2_off gt 0.04)
if latched
  echo "biquad_quiet: latched, A $&a_high V below VDD, B $&b_low V, VO1 $&vo1_off V and VO2 $&vo2_off V from VAG"
  quit
end
let vo1_rest = v(vo1)
let vo2_rest = v(vo2)
set vo1_op = $&vo1_rest
set vo2_op = $&vo2_rest

* late deviation from the operating point
tran 0.5u 3m
let dev1 = abs(v(vo1) - $vo1_op)
let dev2 = abs(v(vo2) - $vo2_op)
meas tran dev1_max max dev1 from=1m to=3m
meas tran dev2_max max dev2 from=1m to=3m
let quiet = 1000 * dev1_max
if dev2_max > dev1_max
  let quiet = 1000 * dev2_max
end
echo "quiet_mv = $&quiet"
.endc
.end
