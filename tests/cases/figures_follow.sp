* figures_follow: fixed follow figures of a good CCII, for the sizing loop
Vin   in   0    1
R1    in   0    1k
.control
set num_threads=1
op
echo "err_pct = 1"
echo "err_low_pct = 1"
echo "err_high_pct = 0.5"
echo "vag_mv = 300"
echo "iq_ua = 1"
echo "rx_kohm = 5"
echo "rx_ratio_kohm = 5"
echo "gain_open = 1"
.endc
.end
