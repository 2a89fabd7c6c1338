* block: bias block law and supply current at one corner
* ----------------------------------------------------------------------------
* block.sp: replica current, supply current and VAG at the corner's supply
* ----------------------------------------------------------------------------
* The replica current is read from one finger of REP, because the fingers
* of a group are identical and the subckt has no probes.

Vdd   vdd  0    {vdd}
Xbias vdd  0    vag  vag  bias

.control
set num_threads=1
save all @m.xbias.xrep_0.msky130_fd_pr__pfet_01v8_lvt[id]
op
let irep = 12e9*abs(@m.xbias.xrep_0.msky130_fd_pr__pfet_01v8_lvt[id])
let idd = -1e6*i(vdd)
let vagv = 1000*v(vag)
let vagrv = 1000*v(xbias.vagr)
echo "irep_na = $&irep"
echo "idd_ua = $&idd"
echo "vag_mv = $&vagv"
echo "vagr_mv = $&vagrv"
.endc
.end
