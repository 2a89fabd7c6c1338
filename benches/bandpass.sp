* bandpass: biquad mode ii, V3 driven, band-pass at VO1
* ----------------------------------------------------------------------------
* bandpass.sp: f0 and Q of VO1 from its -3 dB points
* ----------------------------------------------------------------------------
* V1 and V2 sit on an ideal copy of VAG, so the bias block carries none of
* the filter's current. The solve and the figures are those of
* bandpass_run.sp.

* supply and bias
Vdd   vdd  0    {vdd}
Xbias vdd  0    vag  hold bias
Eref  ref  0    vag  0    1

* device under test, V1 and V2 at VAG
V3    v3   ref  0    ac 1
Xdut  vdd  0    vag  ref  ref  v3   vo1  vo2  x    ap   hold biquad

.include bandpass_run.sp
.end
