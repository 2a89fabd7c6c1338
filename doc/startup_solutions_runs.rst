====================================================
nervequad sizer: DC solutions of the biquad, mode ii
====================================================

The table below was written by ``tclsh studies/startup/solutions.tcl 7158ea9`` on the schematic netlists. VO2 is forced from 0 to VDD in 2 mV steps with V1 and V2 tied to VAG and V3 on a follower of VAG, and each sign change of the forcing current is one DC solution of the free filter. The corners are those of the lock with typical passives.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temp (C)
     - Solutions at 7158ea9
     - Solutions of the working tree on 934e2fd
   * - tt
     - tt
     - 0.5
     - 27
     - 5
     - 5
   * - cold_lo
     - tt
     - 0.4
     - -40
     - 3
     - 3
   * - cold_hi
     - tt
     - 0.6
     - -40
     - 5
     - 5
   * - hot_lo
     - tt
     - 0.4
     - 85
     - 3
     - 3
   * - hot_hi
     - tt
     - 0.6
     - 85
     - 3
     - 1
   * - ss
     - ss
     - 0.5
     - 27
     - 5
     - 5
   * - ff
     - ff
     - 0.5
     - 27
     - 5
     - 5
