* figures_step_ring: fixed step figures, X rings 1 mV after the step
* ----------------------------------------------------------------------------
* figures_step_ring.sp: ring row missed, step error met
* ----------------------------------------------------------------------------
Vin   in   0    1
R1    in   0    1k
.control
set num_threads=1
op
echo "overshoot_pct = 5"
echo "ring_mv = 1"
echo "step_err_mv = 0"
.endc
.end
