===============================================
nervequad sizer: biquad balance at fast and hot
===============================================

The table below was written by ``tclsh studies/running/balance.tcl`` on the schematic netlists of 542d1dd, with the CCII and bias groups of each variant redrawn. Mode ii: V1 and V2 on the VAG net, V3 on a follower of VAG. VO2 is forced to VAG + 0 to 40 mV either way in 2 mV steps. The imbalance is the current that the free filter drives out of VO2 at VO2 = VAG, X - VO2 and the current from VDD are read there (the filter and the bias block, or the filter alone where an ideal source gives VAG), and each sign change of the current in the window is one DC solution; the nearest is given in mV from VAG, with VO1 (X) there. In the variants eq_m1, eq_m4 and eq_both an ideal copy holds the drain of M1 at A, or of M4 at B, and passes its current on, which removes the drain-voltage difference of that pair; in bare_n every nfet finger of the CCII is drawn without its source and drain junctions. In in_w3 and in_l6 the bias block's REP and MA and the CCII's M1, M2, M9 and M10 run at about three times the current density (in_w3 with a third of the fingers, M9 and M10 at one each; in_l6 at L 6 um), so that VAG moves down while the currents keep their ratios; in_l6_n_l2 adds the edits of n_l2_m5. The in_l6 variants give the first operating point 5000 plain iterations, without which gmin stepping fails at cold_lo. ff_hot_lo and ff_hot_hi are ff at 85 C with 0.4 and 0.6 V; hot_lo and hot_hi are tt at 85 C.

.. list-table::
   :header-rows: 1

   * - Variant
     - Corner
     - VDD - VAG (mV)
     - Imbalance (nA)
     - X - VO2 (mV)
     - Supply (uA)
     - Solutions
     - Nearest (mV)
     - VO1 there (mV)
   * - built
     - ff_hot_lo
     - 62.3
     - 52.2
     - +7.6
     - 3.93
     - 0
     - none
     - none
   * - built
     - ff_hot_hi
     - 62.4
     - 104.1
     - +13.3
     - 4.30
     - 0
     - none
     - none
   * - built
     - tt
     - 190.3
     - 1.7
     - +3.1
     - 2.36
     - 1
     - 1
     - 4.3
   * - built
     - cold_lo
     - 277.3
     - -2.1
     - -6.6
     - 0.99
     - 1
     - -1
     - -7.6
   * - built
     - hot_lo
     - 103.3
     - -1.1
     - -0.9
     - 2.28
     - 1
     - -1
     - -1.9
   * - built
     - hot_hi
     - 104.6
     - 7.0
     - +5.0
     - 2.52
     - 1
     - 3
     - 8.4
   * - vag_80
     - ff_hot_lo
     - 80.0
     - 31.7
     - +4.9
     - 3.51
     - 0
     - none
     - none
   * - vag_80
     - ff_hot_hi
     - 80.0
     - 79.0
     - +11.1
     - 3.54
     - 0
     - none
     - none
   * - vag_100
     - ff_hot_lo
     - 100.0
     - 14.8
     - +2.1
     - 5.79
     - 1
     - 13
     - 16.9
   * - vag_100
     - ff_hot_hi
     - 100.0
     - 64.2
     - +8.8
     - 5.79
     - 0
     - none
     - none
   * - m5_15
     - ff_hot_lo
     - 62.3
     - 23.1
     - +3.2
     - 4.11
     - 0
     - none
     - none
   * - m5_15
     - ff_hot_hi
     - 62.4
     - 75.2
     - +9.3
     - 4.46
     - 0
     - none
     - none
   * - m5_15
     - tt
     - 190.3
     - 1.2
     - +2.2
     - 2.38
     - 1
     - 1
     - 3.3
   * - m5_15
     - cold_lo
     - 277.3
     - -2.5
     - -7.7
     - 1.00
     - 1
     - -1
     - -8.7
   * - m5_15
     - hot_lo
     - 103.3
     - -4.1
     - -3.0
     - 2.34
     - 1
     - -3
     - -6.1
   * - m5_15
     - hot_hi
     - 104.6
     - 4.5
     - +3.1
     - 2.58
     - 1
     - 3
     - 6.4
   * - m5_10
     - ff_hot_lo
     - 62.3
     - 10.9
     - +1.5
     - 4.18
     - 1
     - 9
     - 11.3
   * - m5_10
     - ff_hot_hi
     - 62.4
     - 64.3
     - +7.7
     - 4.53
     - 0
     - none
     - none
   * - m5_10
     - tt
     - 190.3
     - 0.9
     - +1.6
     - 2.40
     - 1
     - 1
     - 2.7
   * - m5_10
     - cold_lo
     - 277.3
     - -2.8
     - -8.5
     - 1.01
     - 1
     - -1
     - -9.5
   * - m5_10
     - hot_lo
     - 103.3
     - -5.8
     - -4.0
     - 2.37
     - 1
     - -3
     - -7.2
   * - m5_10
     - hot_hi
     - 104.6
     - 3.2
     - +2.1
     - 2.60
     - 1
     - 1
     - 3.3
   * - m5_8
     - ff_hot_lo
     - 62.3
     - 5.0
     - +0.7
     - 4.22
     - 1
     - 3
     - 4.0
   * - m5_8
     - ff_hot_hi
     - 62.4
     - -334033.0
     - -473.8
     - 511.42
     - 0
     - none
     - none
   * - m5_8
     - tt
     - 190.3
     - -41603.8
     - -276.1
     - 142.38
     - 0
     - none
     - none
   * - m5_8
     - cold_lo
     - 277.3
     - -1017.2
     - -101.0
     - 4.59
     - 0
     - none
     - none
   * - m5_8
     - hot_lo
     - 103.3
     - -6.6
     - -4.6
     - 2.39
     - 1
     - -3
     - -7.7
   * - m5_8
     - hot_hi
     - 104.6
     - -190436.0
     - -429.1
     - 420.82
     - 0
     - none
     - none
   * - m34_l2
     - ff_hot_lo
     - 62.3
     - -6.8
     - -0.6
     - 5.22
     - 1
     - -5
     - -5.9
   * - m34_l2
     - ff_hot_hi
     - 62.4
     - 47.5
     - +3.9
     - 5.70
     - 0
     - none
     - none
   * - m34_l2
     - tt
     - 190.3
     - 1.3
     - +2.0
     - 2.50
     - 1
     - 1
     - 3.1
   * - m34_l2
     - cold_lo
     - 277.3
     - -1.0
     - -4.4
     - 0.87
     - 1
     - -1
     - -5.4
   * - m34_l2
     - hot_lo
     - 103.3
     - -15.3
     - -7.5
     - 2.89
     - 1
     - -9
     - -16.7
   * - m34_l2
     - hot_hi
     - 104.6
     - -6.3
     - -2.9
     - 3.21
     - 1
     - -3
     - -5.9
   * - m34_l2_m5
     - ff_hot_lo
     - 62.3
     - -4.1
     - -0.5
     - 4.48
     - 1
     - -3
     - -3.6
   * - m34_l2_m5
     - ff_hot_hi
     - 62.4
     - 38.0
     - +4.1
     - 4.91
     - 0
     - none
     - none
   * - m34_l2_m5
     - tt
     - 190.3
     - 0.9
     - +1.9
     - 2.24
     - 1
     - 1
     - 3.0
   * - m34_l2_m5
     - cold_lo
     - 277.3
     - -0.7
     - -4.4
     - 0.80
     - 1
     - -1
     - -5.4
   * - m34_l2_m5
     - hot_lo
     - 103.3
     - -9.3
     - -6.1
     - 2.48
     - 1
     - -5
     - -11.2
   * - m34_l2_m5
     - hot_hi
     - 104.6
     - -2.4
     - -1.5
     - 2.76
     - 1
     - -1
     - -2.5
   * - eq_m1
     - ff_hot_lo
     - 62.3
     - 2.4
     - +0.4
     - 3.85
     - 1
     - 1
     - 1.6
   * - eq_m1
     - ff_hot_hi
     - 62.4
     - 29.2
     - +4.6
     - 4.19
     - 0
     - none
     - none
   * - eq_m1
     - tt
     - 190.3
     - 1.0
     - +1.9
     - 2.36
     - 1
     - 1
     - 3.0
   * - eq_m1
     - cold_lo
     - 277.3
     - -1.3
     - -4.0
     - 0.99
     - 1
     - -1
     - -5.0
   * - eq_m1
     - hot_lo
     - 103.3
     - -5.8
     - -4.4
     - 2.28
     - 1
     - -3
     - -7.5
   * - eq_m1
     - hot_hi
     - 104.6
     - -0.6
     - -0.5
     - 2.51
     - 1
     - -1
     - -1.5
   * - eq_m4
     - ff_hot_lo
     - 62.3
     - 18.2
     - +2.6
     - 4.11
     - 1
     - 19
     - 23.2
   * - eq_m4
     - ff_hot_hi
     - 62.4
     - 33.5
     - +4.3
     - 4.63
     - 0
     - none
     - none
   * - eq_m4
     - tt
     - 190.3
     - 0.6
     - +1.1
     - 2.41
     - 1
     - 1
     - 2.1
   * - eq_m4
     - cold_lo
     - 277.3
     - -0.8
     - -2.7
     - 0.94
     - 1
     - -1
     - -3.7
   * - eq_m4
     - hot_lo
     - 103.3
     - -6.3
     - -4.5
     - 2.38
     - 1
     - -3
     - -7.6
   * - eq_m4
     - hot_hi
     - 104.6
     - -3.8
     - -2.5
     - 2.73
     - 1
     - -3
     - -5.6
   * - eq_both
     - ff_hot_lo
     - 62.3
     - -26.1
     - -4.3
     - 4.04
     - 1
     - -13
     - -17.4
   * - eq_both
     - ff_hot_hi
     - 62.4
     - -27.2
     - -4.1
     - 4.55
     - 1
     - -13
     - -17.3
   * - eq_both
     - tt
     - 190.3
     - -0.1
     - -0.1
     - 2.41
     - 1
     - -1
     - -1.1
   * - eq_both
     - cold_lo
     - 277.3
     - -0.1
     - -0.3
     - 0.94
     - 1
     - -1
     - -1.3
   * - eq_both
     - hot_lo
     - 103.3
     - -10.8
     - -7.9
     - 2.37
     - 1
     - -5
     - -12.8
   * - eq_both
     - hot_hi
     - 104.6
     - -11.2
     - -7.7
     - 2.72
     - 1
     - -5
     - -12.6
   * - bare_n
     - ff_hot_lo
     - 62.3
     - 93.8
     - +12.2
     - 3.96
     - 0
     - none
     - none
   * - bare_n
     - ff_hot_hi
     - 62.4
     - 159.4
     - +18.0
     - 4.36
     - 0
     - none
     - none
   * - bare_n
     - tt
     - 190.3
     - 1.7
     - +3.1
     - 2.36
     - 1
     - 1
     - 4.3
   * - bare_n
     - cold_lo
     - 277.3
     - -8.1
     - -24.1
     - 1.02
     - 1
     - -5
     - -29.3
   * - bare_n
     - hot_lo
     - 103.3
     - 10.5
     - +7.2
     - 2.27
     - 1
     - 5
     - 13.0
   * - bare_n
     - hot_hi
     - 104.6
     - 20.3
     - +13.2
     - 2.51
     - 1
     - 11
     - 25.9
   * - n_l2_m5
     - ff_hot_lo
     - 62.3
     - -10.1
     - -1.6
     - 4.07
     - 1
     - -7
     - -9.0
   * - n_l2_m5
     - ff_hot_hi
     - 62.4
     - 21.8
     - +3.2
     - 4.42
     - 1
     - 17
     - 21.1
   * - n_l2_m5
     - tt
     - 190.3
     - 0.7
     - +1.4
     - 2.38
     - 1
     - 1
     - 2.5
   * - n_l2_m5
     - cold_lo
     - 277.3
     - -1.4
     - -5.5
     - 0.99
     - 1
     - -1
     - -6.5
   * - n_l2_m5
     - hot_lo
     - 103.3
     - -10.2
     - -8.4
     - 2.35
     - 1
     - -5
     - -13.5
   * - n_l2_m5
     - hot_hi
     - 104.6
     - -4.7
     - -3.7
     - 2.59
     - 1
     - -3
     - -6.7
   * - p_l4_n_l2
     - ff_hot_lo
     - 62.3
     - -15.9
     - -2.9
     - 3.85
     - 1
     - -9
     - -12.2
   * - p_l4_n_l2
     - ff_hot_hi
     - 62.4
     - 5.4
     - +0.9
     - 4.18
     - 1
     - 3
     - 4.1
   * - p_l4_n_l2
     - tt
     - 190.3
     - 0.5
     - +1.2
     - 2.25
     - 1
     - 1
     - 2.3
   * - p_l4_n_l2
     - cold_lo
     - 277.3
     - -0.9
     - -4.1
     - 0.92
     - 1
     - -1
     - -5.1
   * - p_l4_n_l2
     - hot_lo
     - 103.3
     - -10.2
     - -9.2
     - 2.23
     - 1
     - -5
     - -14.2
   * - p_l4_n_l2
     - hot_hi
     - 104.6
     - -6.3
     - -5.5
     - 2.46
     - 1
     - -3
     - -8.5
   * - in_w3
     - ff_hot_lo
     - 102.4
     - 28.4
     - +14.1
     - 3.42
     - 0
     - none
     - none
   * - in_w3
     - ff_hot_hi
     - 102.8
     - 42.2
     - +19.7
     - 3.78
     - 0
     - none
     - none
   * - in_w3
     - tt
     - 234.0
     - 1.7
     - +3.1
     - 2.63
     - 1
     - 1
     - 4.2
   * - in_w3
     - cold_lo
     - 315.9
     - -3.5
     - -7.3
     - 1.13
     - 1
     - -1
     - -8.3
   * - in_w3
     - hot_lo
     - 148.7
     - -0.3
     - -0.4
     - 2.34
     - 1
     - -1
     - -1.4
   * - in_w3
     - hot_hi
     - 150.0
     - 4.2
     - +5.6
     - 2.60
     - 1
     - 3
     - 9.0
   * - in_l6
     - ff_hot_lo
     - 110.4
     - 14.7
     - +8.3
     - 3.52
     - 1
     - 9
     - 20.5
   * - in_l6
     - ff_hot_hi
     - 110.7
     - 23.3
     - +12.9
     - 3.87
     - 1
     - 17
     - 36.0
   * - in_l6
     - tt
     - 245.8
     - 1.3
     - +2.2
     - 2.77
     - 1
     - 1
     - 3.3
   * - in_l6
     - cold_lo
     - 329.5
     - -3.8
     - -5.8
     - 1.22
     - 2
     - -3
     - -9.0
   * - in_l6
     - hot_lo
     - 158.0
     - -2.1
     - -2.8
     - 2.42
     - 1
     - -1
     - -3.8
   * - in_l6
     - hot_hi
     - 159.3
     - 1.4
     - +1.9
     - 2.69
     - 1
     - 1
     - 3.0
   * - in_l6_n_l2
     - ff_hot_lo
     - 110.4
     - -4.4
     - -2.7
     - 3.72
     - 1
     - -3
     - -5.8
   * - in_l6_n_l2
     - ff_hot_hi
     - 110.7
     - 1.3
     - +0.7
     - 4.06
     - 1
     - 1
     - 1.9
   * - in_l6_n_l2
     - tt
     - 245.8
     - 0.4
     - +0.8
     - 2.79
     - 1
     - 1
     - 1.9
   * - in_l6_n_l2
     - cold_lo
     - 329.5
     - -2.3
     - -4.6
     - 1.24
     - 1
     - -1
     - -5.6
   * - in_l6_n_l2
     - hot_lo
     - 158.0
     - -6.5
     - -10.0
     - 2.49
     - 1
     - -3
     - -12.9
   * - in_l6_n_l2
     - hot_hi
     - 159.3
     - -4.3
     - -6.5
     - 2.75
     - 1
     - -3
     - -9.5
