====================================================
nervequad sizer: DC solutions of the biquad, mode ii
====================================================

The table below was written by ``tclsh studies/startup/solutions.tcl `` on the schematic netlists. VO2 is forced from 0 to VDD in 2 mV steps with V1 and V2 tied to VAG and V3 on a follower of VAG, and each sign change of the forcing current is one DC solution of the free filter. The corners are those of the lock with typical passives.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temp (C)
     - Solutions of the working tree on e64920b
   * - tt
     - tt
     - 0.5
     - 27
     - 5
   * - cold_lo
     - tt
     - 0.4
     - -40
     - 3
   * - cold_hi
     - tt
     - 0.6
     - -40
     - 5
   * - hot_lo
     - tt
     - 0.4
     - 85
     - 3
   * - hot_hi
     - tt
     - 0.6
     - 85
     - 1
   * - ss
     - ss
     - 0.5
     - 27
     - 5
   * - ff
     - ff
     - 0.5
     - 27
     - 5
