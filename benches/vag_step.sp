* vag_step: VAG buffer step response, light and heavy load
* ----------------------------------------------------------------------------
* vag_step.sp: overshoot of VAG after a 50 nA load step, both loads
* ----------------------------------------------------------------------------
* The light load is the VAG MiM alone with 2 pF. The heavy load adds 70 pF
* and 250 kohm to 50 mV above the running VAG, the largest VAG load of the
* biquad's modes. The step is drawn from VAG, then pushed into it. VAG
* first swings out on its capacitance and returns to a settled deviation;
* a loop short of phase margin swings back past it. The ring is that swing
* past the settled deviation, in % of the first swing beyond it: about 23 %
* at 45 degrees of margin, 9 % at 60. The figure is the worst of the four.

Vdd   vdd  0    {vdd}
Xbias vdd  0    vag  vag  bias
Cext  vag  0    2p
Rload vag  ret  1e12
Vret  ret  0    0
Istep vag  0    dc 0 pwl(0 0 100u 0 100.1u 50n 400u 50n 400.1u -50n)

.options reltol=1e-5 vntol=1e-9
.control
set num_threads=1
let worst = 0
let n_load = 0

* heavy load running point
op
let vret = v(vag) + 0.05
set vret_own = $&vret

repeat 2
  tran 0.05u 700u 0 0.2u
  meas tran base find v(vag) at=99u
  let dev = base - v(vag)
  let neg = -dev
  * drawn step
  meas tran a_end avg dev from=380u to=400u
  meas tran a_pk max dev from=100u to=400u
  let lvl = 0.999*a_pk
  meas tran a_t when dev=$&lvl rise=1 td=100u
  meas tran a_dip min dev from=$&a_t to=400u
  let ring_a = 100*(a_end - a_dip)/(a_pk - a_end)
  * pushed step
  meas tran b_end avg neg from=680u to=700u
  meas tran b_pk max neg from=400u to=700u
  let lvl = 0.999*b_pk
  meas tran b_t when neg=$&lvl rise=1 td=400u
  meas tran b_dip min neg from=$&b_t to=700u
  let ring_b = 100*(b_end - b_dip)/(b_pk - b_end)
  if n_load = 0
    echo "ring_light_drawn_pct = $&ring_a"
    echo "ring_light_pushed_pct = $&ring_b"
  else
    echo "ring_heavy_drawn_pct = $&ring_a"
    echo "ring_heavy_pushed_pct = $&ring_b"
  end
  if ring_a > worst
    let worst = ring_a
  end
  if ring_b > worst
    let worst = ring_b
  end
  let n_load = n_load + 1
  alter cext 72p
  alter rload 250k
  alter vret dc = $vret_own
end
echo "ring_pct = $&worst"
.endc
.end
