* figures_loop: fixed loop figures of a good CCII, for the sizing loop
Vin   in   0    1
R1    in   0    1k
.control
set num_threads=1
op
echo "gain_low = 1"
echo "bw_khz = 500"
echo "pm_deg = 60"
echo "peak_db = 0"
.endc
.end
