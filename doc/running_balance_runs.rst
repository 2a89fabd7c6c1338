===============================================
nervequad sizer: biquad balance at fast and hot
===============================================

The table below was written by ``tclsh studies/running/balance.tcl`` on the schematic netlists of e64920b, with the CCII groups of each variant redrawn. Mode ii: V1 and V2 on the VAG net, V3 on a follower of VAG. VO2 is forced to VAG + 0 to 40 mV either way in 2 mV steps. The imbalance is the current that the free filter drives out of VO2 at VO2 = VAG, X - VO2 and the current from VDD are read there (the filter and the bias block, or the filter alone where an ideal source gives VAG), and each sign change of the current in the window is one DC solution; the nearest is given in mV from VAG. ff_hot_lo and ff_hot_hi are ff at 85 C with 0.4 and 0.6 V.

.. list-table::
   :header-rows: 1

   * - Variant
     - Corner
     - Imbalance (nA)
     - X - VO2 (mV)
     - Supply (uA)
     - Solutions
     - Nearest (mV)
   * - built
     - ff_hot_lo
     - 52.2
     - +7.6
     - 3.93
     - 0
     - none
   * - built
     - ff_hot_hi
     - 104.1
     - +13.3
     - 4.30
     - 0
     - none
   * - built
     - tt
     - 1.7
     - +3.1
     - 2.36
     - 1
     - 1
   * - built
     - cold_lo
     - -2.1
     - -6.6
     - 0.99
     - 1
     - -1
   * - built
     - hot_hi
     - 7.0
     - +5.0
     - 2.52
     - 1
     - 3
   * - vag_80
     - ff_hot_lo
     - 31.7
     - +4.9
     - 3.51
     - 0
     - none
   * - vag_80
     - ff_hot_hi
     - 79.0
     - +11.1
     - 3.54
     - 0
     - none
   * - vag_100
     - ff_hot_lo
     - 14.8
     - +2.1
     - 5.79
     - 1
     - 13
   * - vag_100
     - ff_hot_hi
     - 64.2
     - +8.8
     - 5.79
     - 0
     - none
   * - m5_15
     - ff_hot_lo
     - 23.1
     - +3.2
     - 4.11
     - 0
     - none
   * - m5_15
     - ff_hot_hi
     - 75.2
     - +9.3
     - 4.46
     - 0
     - none
   * - m5_15
     - tt
     - 1.2
     - +2.2
     - 2.38
     - 1
     - 1
   * - m5_15
     - cold_lo
     - -2.5
     - -7.7
     - 1.00
     - 1
     - -1
   * - m5_15
     - hot_hi
     - 4.5
     - +3.1
     - 2.58
     - 1
     - 3
   * - m5_10
     - ff_hot_lo
     - 10.9
     - +1.5
     - 4.18
     - 1
     - 9
   * - m5_10
     - ff_hot_hi
     - 64.3
     - +7.7
     - 4.53
     - 0
     - none
   * - m5_10
     - tt
     - 0.9
     - +1.6
     - 2.40
     - 1
     - 1
   * - m5_10
     - cold_lo
     - -2.8
     - -8.5
     - 1.01
     - 1
     - -1
   * - m5_10
     - hot_hi
     - 3.2
     - +2.1
     - 2.60
     - 1
     - 1
   * - m5_8
     - ff_hot_lo
     - 5.0
     - +0.7
     - 4.22
     - 1
     - 3
   * - m5_8
     - ff_hot_hi
     - -334033.0
     - -473.8
     - 511.42
     - 0
     - none
   * - m5_8
     - tt
     - -41603.8
     - -276.1
     - 142.38
     - 0
     - none
   * - m5_8
     - cold_lo
     - -1017.2
     - -101.0
     - 4.59
     - 0
     - none
   * - m5_8
     - hot_hi
     - -190436.0
     - -429.1
     - 420.82
     - 0
     - none
   * - m34_l2
     - ff_hot_lo
     - -6.8
     - -0.6
     - 5.22
     - 1
     - -5
   * - m34_l2
     - ff_hot_hi
     - 47.5
     - +3.9
     - 5.70
     - 0
     - none
   * - m34_l2
     - tt
     - 1.3
     - +2.0
     - 2.50
     - 1
     - 1
   * - m34_l2
     - cold_lo
     - -1.0
     - -4.4
     - 0.87
     - 1
     - -1
   * - m34_l2
     - hot_hi
     - -6.3
     - -2.9
     - 3.20
     - 1
     - -3
   * - m34_l2_m5
     - ff_hot_lo
     - -4.1
     - -0.5
     - 4.48
     - 1
     - -3
   * - m34_l2_m5
     - ff_hot_hi
     - 38.0
     - +4.1
     - 4.91
     - 0
     - none
   * - m34_l2_m5
     - tt
     - 0.9
     - +1.9
     - 2.24
     - 1
     - 1
   * - m34_l2_m5
     - cold_lo
     - -0.7
     - -4.4
     - 0.80
     - 1
     - -1
   * - m34_l2_m5
     - hot_hi
     - -2.4
     - -1.5
     - 2.76
     - 1
     - -1
