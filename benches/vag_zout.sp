* vag_zout: VAG output impedance of the bias block
* ----------------------------------------------------------------------------
* vag_zout.sp: |Z| of VAG at 10 kHz with the heavy load
* ----------------------------------------------------------------------------
* The load is 70 pF and 250 kohm to 50 mV above the running VAG, the
* largest VAG load of the biquad's modes. 1 A of AC current goes into VAG.

Vdd   vdd  0    {vdd}
Xbias vdd  0    vag  vag  bias
Cext  vag  0    70p
Rload vag  ret  250k
Vret  ret  0    0
Iinj  0    vag  0    ac 1

.control
set num_threads=1

* return at the running VAG plus 50 mV
op
let vret = v(vag) + 0.05
alter vret dc = $&vret
op
let vagv = 1000*v(vag)
echo "zout_vag_mv = $&vagv"

ac dec 20 100 1meg
let z = mag(v(vag))
meas ac zout find z at=10k
let zk = zout/1000
let zpeak = vecmax(z)/1000
echo "zout_kohm = $&zk"
echo "zout_peak_kohm = $&zpeak"
.endc
.end
