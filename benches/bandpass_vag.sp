* bandpass_vag: biquad mode ii, unused inputs on the bias block's VAG
* ----------------------------------------------------------------------------
* bandpass_vag.sp: f0 and Q of VO1 with the filter as the VAG buffer's load
* ----------------------------------------------------------------------------
* V1 and V2 sit on the VAG net, as the pin table of the biquad has unused
* inputs, so C1 and R2 return their current into the VAG buffer. V3 is
* driven through 10 kohm from a source on the VAG net, as a sensor front
* end referred to the filter's analog ground would drive it, and VO1 and
* VO2 carry 1 pF each. The solve and the figures are those of
* bandpass_run.sp.

* supply and bias
Vdd   vdd  0    {vdd}
Xbias vdd  0    vag  hold bias
Eref  ref  0    vag  0    1

* device under test, V1 and V2 on the VAG net
Vsig  v3s  vag  0    ac 1
Rsig  v3s  v3   10k
Xdut  vdd  0    vag  vag  vag  v3   vo1  vo2  x    ap   hold biquad
Cvo1  vo1  0    1p
Cvo2  vo2  0    1p

.include bandpass_run.sp
.end
