* openx: CCII with X unloaded, operating points and supply ramp
* ----------------------------------------------------------------------------
* openx.sp: DC solutions with X open and X after a VDD ramp
* ----------------------------------------------------------------------------
* X carries the biquad's R1 and C1, which load it at DC with nothing. The
* solutions are counted as sign changes of the current that holds X when X
* is forced from 0 to VDD through Rforce. Rforce is open for the free
* operating point and the ramp. A current of exactly zero on a grid point
* counts once, as the end of a sign run. Y and C1 return to an ideal
* buffer of VAG, so that the ramp tests the CCII and not the bias block.

* supply ramp and bias
Vdd   vdd  0    dc {vdd} pwl(0 0 50u {vdd})
Xbias vdd  0    vag  vag  bias
Eref  ref  0    vag  0    1

* device under test, biquad X load
.include xload.sp
Vy    y    ref  0
Xdut  vdd  0    x    y    z    vag  ccii
R1    x    o1   {xload_r}
C1    o1   ref  {xload_c}
Vz    z    ref  0
Rforce x   xf   1e12
Vfx   xf   0    0

.control
set num_threads=1

* free operating point
op
let xoff = 1000*(v(x) - v(y))
let vmaxv = v(vdd)
set vmax = $&vmaxv
echo "x_open_mv = $&xoff"

* ramp from 0 V, X - Y over the last 100 us
tran 0.5u 1m
meas tran x_end avg v(x) from=0.9m to=1m
meas tran y_end avg v(y) from=0.9m to=1m
let ramp = 1000*(x_end - y_end)
echo "ramp_x_mv = $&ramp"

* X forced from 0 to VDD, solutions counted
* Under the kit's hs mode every dc point starts cold and falls back to gmin
* stepping, ten times slower. ngspice reads the mode anew with each netlist,
* so a dummy circuit read under mode a clears it while the bench keeps its
* hsa parse. No documented switch does this; test bench3-9.1 holds the
* figures and the curve against a run without the mode.
set ngbehavior=a
circbyline * mode reset
circbyline rreset reset 0 1
circbyline .end
setcirc 2
alter rforce r = 1m
dc vfx 0 $vmax 2m
set ngbehavior=hsa
let cur = i(vfx)
let points = length(cur)
let count = 0
if cur[0] eq 0
  let count = 1
end
let k = 1
while k < points
  let before = cur[k-1]
  let here = cur[k]
  if ((before lt 0) and (here ge 0)) or ((before gt 0) and (here le 0))
    let count = count + 1
  end
  let k = k + 1
end
echo "open_solutions = $&count"
.endc
.end
