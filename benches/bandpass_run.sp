* bandpass_run: operating point and band-pass of VO1, included by the decks
* ----------------------------------------------------------------------------
* bandpass_run.sp: hold, release, latch signatures, -3 dB points and peak
* ----------------------------------------------------------------------------
* The including deck names the bias block Xbias, the filter Xdut and an
* ideal copy of VAG ref. The biquad has a second DC solution near VSS. An
* operating point with A within 50 mV of VDD, B below 50 mV, or VO1 or VO2
* more than 40 mV from VAG is that latch, and the bench prints no figures
* for it. For a second order band-pass f0 = sqrt(f_low f_high) and
* Q = f0 / (f_high - f_low). peak_khz is the frequency of VO1's largest
* gain over the whole sweep, which a second peak outside the band takes.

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
  echo "bandpass: latched, A $&a_high V below VDD, B $&b_low V, VO1 $&vo1_off V and VO2 $&vo2_off V from VAG"
  quit
end

* response of VO1
ac dec 200 100 1meg
let h = mag(v(vo1))
let peak = vecmax(h)
let hn = h / peak
meas ac f_low  when hn=0.70710678 rise=1
meas ac f_high when hn=0.70710678 fall=1
let f0 = sqrt(f_low * f_high) / 1000
let q = sqrt(f_low * f_high) / (f_high - f_low)
meas ac f_peak max_at h
let gain = db(peak)
let fpeak = f_peak / 1000
echo "f0_khz = $&f0"
echo "q = $&q"
echo "gain_db = $&gain"
echo "peak_khz = $&fpeak"
.endc
