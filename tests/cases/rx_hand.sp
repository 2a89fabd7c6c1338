* rx_hand: small-signal parameters of one finger of each CCII device
* ----------------------------------------------------------------------------
* rx_hand.sp: operating point for the hand calculation of Rx
* ----------------------------------------------------------------------------
* Same bias, buffered reference and load as benches/follow.sp, with
* Vy at VAG.

* supply and bias
Vdd   vdd  0    {vdd}
Xbias vdd  0    vag  vag  bias
Eref  ref  0    vag  0    1

* device under test
Vy    y    ref  0
Xdut  vdd  0    x    y    z    vag  ccii
Rload x    ref  100k
Vz    z    ref  0

.control
set num_threads=1
op
let gm1   = @m.xdut.xm1_0.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xm1_0.msky130_fd_pr__pfet_01v8_lvt[gmbs]
let gm2   = @m.xdut.xm2_0.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xm2_0.msky130_fd_pr__pfet_01v8_lvt[gmbs]
let gds2  = @m.xdut.xm2_0.msky130_fd_pr__pfet_01v8_lvt[gds]
let gds4  = @m.xdut.xm4_0.msky130_fd_pr__nfet_01v8_lvt[gds]
let gds10 = @m.xdut.xm10_0.msky130_fd_pr__pfet_01v8_lvt[gds]
let gm5   = @m.xdut.xm5_0.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xm5_0.msky130_fd_pr__pfet_01v8_lvt[gmbs]
echo "gm1 = $&gm1"
echo "gm2 = $&gm2"
echo "gds2 = $&gds2"
echo "gds4 = $&gds4"
echo "gds10 = $&gds10"
echo "gm5 = $&gm5"
.endc
.end
