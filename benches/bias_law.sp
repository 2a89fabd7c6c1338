* bias_law: replica current of the bias block
* ----------------------------------------------------------------------------
* bias_law.sp: one replica finger, supply current and VAG at one corner
* ----------------------------------------------------------------------------
* Runs on the schematic only, because the probe names a device of the
* replica group REP as the netlist step writes it.

Vdd   vdd  0    {vdd}
Xbias vdd  0    vag  vag  bias

.control
set num_threads=1
save all @m.xbias.xrep_0.msky130_fd_pr__pfet_01v8_lvt[id]
op
let finger = 1e9*abs(@m.xbias.xrep_0.msky130_fd_pr__pfet_01v8_lvt[id])
let iddv = 1e6*(-i(vdd))
let vagv = 1000*v(vag)
echo "rep_finger_na = $&finger"
echo "idd_ua = $&iddv"
echo "vag_mv = $&vagv"
.endc
.end
