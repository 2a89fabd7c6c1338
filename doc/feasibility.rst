==================================================
nervequad sizer: feasibility map of the follow row
==================================================

1 Map
=====

The map gives, for each process corner and temperature, the lowest supply at which the follow row (follow_err, at most 10 %) holds on the schematic of ccii. The table estimate comes from the gm/ID tables and the simulated supply from the follow bench logic, scanned from 0.300 to 0.600 V in 25 mV steps. A supply counts only when the error holds there and at every step above it, and "none" means that no step holds up to 0.600 V.

The table below was written by ``tclsh studies/feasibility/feasibility.tcl`` from netlist/ccii.spice and benches/vag_standin.sp, run on 2026-12-24 on 3 cores with 3 workers. Temperatures are in C, voltages in mV and the error in %, except the lowest VDD, which is in V.

.. list-table::
   :header-rows: 1

   * - Process
     - Temp
     - VSG replica
     - VGS M3
     - 4 UT
     - Estimate
     - Binding
     - Without margins
     - M5 margin
     - Error at 0.4 V
     - Lowest VDD
   * - tt
     - -40
     - 277
     - 266
     - 80
     - 417
     - sink
     - 337
     - 136
     - 7.59
     - 0.400
   * - tt
     - 27
     - 185
     - 207
     - 103
     - 349
     - sink
     - 245
     - 22
     - 6.64
     - 0.350
   * - tt
     - 85
     - 115
     - 164
     - 123
     - 298
     - sink
     - 175
     - -69
     - 6.97
     - 0.350
   * - ss
     - -40
     - 339
     - 286
     - 80
     - 480
     - sink
     - 399
     - 199
     - 80.3
     - 0.450
   * - ss
     - 27
     - 250
     - 228
     - 103
     - 413
     - sink
     - 310
     - 86
     - 7.8
     - 0.400
   * - ss
     - 85
     - 180
     - 185
     - 123
     - 363
     - sink
     - 240
     - -4
     - 6.67
     - 0.350
   * - ff
     - -40
     - 213
     - 246
     - 80
     - 354
     - sink
     - 273
     - 73
     - 6
     - 0.375
   * - ff
     - 27
     - 120
     - 186
     - 103
     - 290
     - mirror
     - 186
     - -43
     - 6.74
     - 0.350
   * - ff
     - 85
     - 49
     - 143
     - 123
     - 266
     - mirror
     - 143
     - -135
     - 18.5
     - none
   * - sf
     - -40
     - 379
     - 238
     - 80
     - 520
     - sink
     - 439
     - 239
     - 97.7
     - 0.475
   * - sf
     - 27
     - 291
     - 178
     - 103
     - 454
     - sink
     - 351
     - 127
     - 7.94
     - 0.375
   * - sf
     - 85
     - 221
     - 135
     - 123
     - 405
     - sink
     - 281
     - 38
     - 6.53
     - 0.350
   * - fs
     - -40
     - 167
     - 294
     - 80
     - 375
     - mirror
     - 294
     - 26
     - 9.77
     - 0.400
   * - fs
     - 27
     - 73
     - 235
     - 103
     - 339
     - mirror
     - 235
     - -90
     - 9.29
     - 0.400
   * - fs
     - 85
     - 1
     - 192
     - 123
     - 316
     - mirror
     - 192
     - -182
     - 53.3
     - none

The netlist mapped holds the devices below, each finger of W and L as given.

.. list-table::
   :header-rows: 1

   * - Device
     - Fingers
     - W (um)
     - L (um)
     - Body
   * - M1
     - 36
     - 4
     - 2
     - gate
   * - M2
     - 36
     - 4
     - 2
     - gate
   * - M3
     - 21
     - 8
     - 0.5
     - gate
   * - M4
     - 21
     - 8
     - 0.5
     - gate
   * - M5
     - 29
     - 8
     - 1
     - gate
   * - M6
     - 63
     - 8
     - 0.5
     - gate
   * - M7
     - 29
     - 8
     - 1
     - gate
   * - M8
     - 63
     - 8
     - 0.5
     - gate
   * - M9
     - 4
     - 4
     - 2
     - gate
   * - M10
     - 4
     - 4
     - 2
     - gate

2 Columns
=========

The stand-in of the benches sets VAG at VDD minus the VSG of a DTMOS replica of the unit of M1, fed by an ideal sink whose current follows the bias law of the stand-in file. The estimate reads that VSG from the tables at the replica's density, at which M1 runs as well, and reads VGS of M3 at its own density for the current of M1 and the keep-alive device M9. Both lookups use L of the unit and VDS = 0.2 V. The columns are listed below.

.. list-table::
   :header-rows: 1

   * - Column
     - Meaning
   * - Estimate
     - Larger of VSG + 4 UT + 60 mV (M6 keeps 4 UT of VDS at Vy = -60 mV) and VGS(M3) + 4 UT (M1 saturated)
   * - Binding
     - Which of the two conditions sets the estimate (sink or mirror)
   * - Without margins
     - The same conditions with the 4 UT terms left out
   * - M5 margin
     - VSG - 4 UT - 60 mV, the room of M5 at Vy = +60 mV, which the supply does not change
   * - Error at 0.4 V
     - Simulated follow error in % at the lowest specified supply
   * - Lowest VDD
     - Simulated lowest supply in V that holds with every step above it
