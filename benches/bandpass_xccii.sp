* bandpass_xccii: biquad mode ii, unused inputs on VAG, the CCII as laid out
* ----------------------------------------------------------------------------
* bandpass_xccii.sp: f0, Q and the largest gain of VO1, CCII extracted
* ----------------------------------------------------------------------------
* The circuit of bandpass_vag.sp, with the filter taken from
* netlist/biquad_xccii.spice: the biquad's schematic under a name that is
* no cell of the sign-off, so its CCII is the cell ccii and the sign-off
* gives that the extracted netlist. R and C stay those of the schematic.
* The solve and the figures are those of bandpass_run.sp.

.include ../netlist/biquad_xccii.spice

* supply and bias
Vdd   vdd  0    {vdd}
Xbias vdd  0    vag  hold bias
Eref  ref  0    vag  0    1

* device under test, V1 and V2 on the VAG net
Vsig  v3s  vag  0    ac 1
Rsig  v3s  v3   10k
Xdut  vdd  0    vag  vag  vag  v3   vo1  vo2  x    ap   hold biquad_xccii
Cvo1  vo1  0    1p
Cvo2  vo2  0    1p

.include bandpass_run.sp
.end
