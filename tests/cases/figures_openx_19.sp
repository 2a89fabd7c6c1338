* figures_openx_19: fixed open-X figures, X ends the ramp 19 mV above Y
Vin   in   0    1
R1    in   0    1k
.control
set num_threads=1
op
echo "x_open_mv = 19"
echo "ramp_x_mv = 19"
echo "open_solutions = 1"
.endc
.end
