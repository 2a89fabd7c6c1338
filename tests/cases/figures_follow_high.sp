* figures_follow_high: fixed follow figures, X misses Y on the high side
* ----------------------------------------------------------------------------
* figures_follow_high.sp: follow row missed high, Rx positive
* ----------------------------------------------------------------------------
Vin   in   0    1
R1    in   0    1k
.control
set num_threads=1
op
echo "err_pct = 15"
echo "err_low_pct = 4"
echo "err_high_pct = 15"
echo "vag_mv = 300"
echo "iq_ua = 1"
echo "rx_kohm = 5"
echo "rx_ratio_kohm = 5"
echo "gain_open = 1"
.endc
.end
