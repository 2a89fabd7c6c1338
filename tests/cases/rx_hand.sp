* rx_hand: small-signal parameters of one finger of each CCII device
* ----------------------------------------------------------------------------
* rx_hand.sp: operating point for the hand calculation of Rx
* ----------------------------------------------------------------------------
* Same stand-in and stiff reference as benches/follow.sp, Vy at VAG.

Vdd   vdd  0    {vdd}
Xr0   vag  vag  vdd  vag  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
Xr1   vag  vag  vdd  vag  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
Xr2   vag  vag  vdd  vag  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
Xr3   vag  vag  vdd  vag  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
Xr4   vag  vag  vdd  vag  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
Xr5   vag  vag  vdd  vag  sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
Iref  vag  0    100n
Vref  ref  0    0.25
Vy    y    ref  0
Xdut  vdd  0    x    y    z    ccii
Rload x    ref  100k
Vz    z    ref  0

.control
set num_threads=1
op
let vag0 = v(vag)
alter vref dc = vag0
op
let gm1   = @m.xdut.xm1_0.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xm1_0.msky130_fd_pr__pfet_01v8_lvt[gmbs]
let gm2   = @m.xdut.xm2_0.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xm2_0.msky130_fd_pr__pfet_01v8_lvt[gmbs]
let gds2  = @m.xdut.xm2_0.msky130_fd_pr__pfet_01v8_lvt[gds]
let gds4  = @m.xdut.xm4_0.msky130_fd_pr__nfet_01v8_lvt[gds]
let gm5   = @m.xdut.xm5_0.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xm5_0.msky130_fd_pr__pfet_01v8_lvt[gmbs]
echo "gm1 = $&gm1"
echo "gm2 = $&gm2"
echo "gds2 = $&gds2"
echo "gds4 = $&gds4"
echo "gm5 = $&gm5"
.endc
.end
