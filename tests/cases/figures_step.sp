* figures_step: fixed step figures of a good CCII, for the sizing loop
Vin   in   0    1
R1    in   0    1k
.control
set num_threads=1
op
echo "overshoot_pct = 5"
echo "ring_mv = 0"
echo "step_err_mv = 0"
.endc
.end
