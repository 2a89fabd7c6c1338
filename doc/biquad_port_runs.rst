=====================================
nervequad sizer: CCII admittance at VO2
=====================================

The table below was written by ``tclsh studies/biquad/port.tcl`` on the sizing results of commit 86a2d3a, with R1 = 506.7 kohm and C1 = 33.29 pF on X. Y and Z share one node driven at 10 kHz. The rest is the admittance of that node less the current of the X branch, so an ideal CCII+ leaves zero. gz is the Z output conductance that the tables predict for the same corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - X branch (nS)
     - Predicted gz (nS)
     - Rest, real (nS)
     - Rest, as capacitance (pF)
   * - tt
     - 1157.4
     - 541.8
     - 107.5
     - -4.77
   * - cold_lo
     - 1408.3
     - 290.6
     - 82.5
     - -6.33
   * - hot_hi
     - 1139.5
     - 963.6
     - -50.5
     - -4.53
