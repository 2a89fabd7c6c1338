* figures_follow_negative: fixed follow figures, high-side miss with a negative Rx
* ----------------------------------------------------------------------------
* figures_follow_negative.sp: follow row missed high, Rx negative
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
echo "rx_kohm = -5"
echo "rx_ratio_kohm = -5"
echo "gain_open = 1"
.endc
.end
