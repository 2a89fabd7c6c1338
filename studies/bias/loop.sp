* loop: VAG buffer loop gain, broken at the gate of MB
* ----------------------------------------------------------------------------
* loop.sp: crossover, phase margin and loop gain at 10 kHz
* ----------------------------------------------------------------------------
* Lbrk closes the loop for the operating point and opens it for AC. VAG
* then drives everything but the gate and well of MB.

* supplies, replica and reference stand-ins
Vdd   vdd   0     {vdd}
Vbuf  vddb  0     {vdd}
Xrep  vdd   vagr  vag_replica
.include replica.sp
Bib   ib    0     I = {ib}*(1-exp(-max(v(ib),0)/10m))

* device under test, loop opened at SENSE
.include buffer.sp
Xbuf  vddb  0     vagr  vag   sense ib    vag_buffer_core
Lbrk  vag   sense 1e9
Cbrk  sense inj   1
Vinj  inj   0     0     ac 1

* load, Rload returns to VAGR + dvload
Cext  vag   0     {cext}
Rload vag   lsrc  {rload}
Elref lref  0     vagr  0     1
Vlsrc lsrc  lref  {dvload}

.control
set num_threads=1
op
ac dec 40 1 100meg
let t     = -v(vag)/v(sense)
let t_db  = db(t)
let t_deg = 180*cph(t)/pi
meas ac gain_dc_db find t_db at=1
meas ac gain_10k_db find t_db at=10k
meas ac crossover when t_db=0 fall=1
meas ac phase_c find t_deg when t_db=0 fall=1
let margin_deg = 180 + phase_c
echo "margin_deg = $&margin_deg"
.endc
.end
