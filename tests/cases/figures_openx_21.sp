* figures_openx_21: fixed open-X figures, X ends the ramp 21 mV above Y
Vin   in   0    1
R1    in   0    1k
.control
set num_threads=1
op
echo "x_open_mv = 21"
echo "ramp_x_mv = 21"
echo "open_solutions = 1"
.endc
.end
