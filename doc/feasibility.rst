==================================================
nervequad sizer: feasibility map of the follow row
==================================================

1 Map
=====

The map gives, for each process corner and temperature, the lowest supply at which the follow row (follow_err, at most 10 %) holds on the schematic of ccii. The table estimate comes from the gm/ID tables and the simulated supply from the follow bench logic, scanned from 0.300 to 0.600 V in 25 mV steps. A supply counts only when the error holds there and at every step above it, and "none" means that no step holds up to 0.600 V.

The table below was written by ``tclsh sizer/nq.tcl feasibility``, run on 2026-12-24 on a machine of 8 cores with 8 workers. Temperatures are in C, voltages in mV and the error in %, except the lowest VDD, which is in V.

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
     - 355
     - 372
     - 80
     - 496
     - sink
     - 415
     - 215
     - 8.95e+06
     - 0.525
   * - tt
     - 27
     - 248
     - 301
     - 103
     - 412
     - sink
     - 308
     - 85
     - 20
     - 0.450
   * - tt
     - 85
     - 159
     - 240
     - 123
     - 363
     - mirror
     - 240
     - -24
     - 5.94
     - 0.350
   * - ss
     - -40
     - 416
     - 393
     - 80
     - 557
     - sink
     - 476
     - 276
     - 4.25e+08
     - 0.525
   * - ss
     - 27
     - 312
     - 322
     - 103
     - 475
     - sink
     - 372
     - 148
     - 184
     - 0.475
   * - ss
     - 85
     - 224
     - 261
     - 123
     - 407
     - sink
     - 284
     - 40
     - 9.31
     - none
   * - ff
     - -40
     - 294
     - 351
     - 80
     - 434
     - sink
     - 354
     - 153
     - 469
     - 0.500
   * - ff
     - 27
     - 184
     - 280
     - 103
     - 383
     - mirror
     - 280
     - 21
     - 13.3
     - 0.425
   * - ff
     - 85
     - 94
     - 218
     - 123
     - 342
     - mirror
     - 218
     - -90
     - 7.96
     - 0.350
   * - sf
     - -40
     - 455
     - 343
     - 80
     - 595
     - sink
     - 515
     - 315
     - 1.05e+09
     - 0.550
   * - sf
     - 27
     - 352
     - 272
     - 103
     - 516
     - sink
     - 412
     - 189
     - 286
     - 0.450
   * - sf
     - 85
     - 265
     - 210
     - 123
     - 448
     - sink
     - 325
     - 82
     - 24
     - none
   * - fs
     - -40
     - 248
     - 401
     - 80
     - 482
     - mirror
     - 401
     - 108
     - 1.21e+06
     - 0.550
   * - fs
     - 27
     - 138
     - 330
     - 103
     - 433
     - mirror
     - 330
     - -26
     - 96.2
     - 0.475
   * - fs
     - 85
     - 47
     - 269
     - 123
     - 392
     - mirror
     - 269
     - -137
     - 28.8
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
     - 6
     - 4
     - 2
     - gate
   * - M2
     - 6
     - 4
     - 2
     - gate
   * - M3
     - 11
     - 4
     - 2
     - rail
   * - M4
     - 11
     - 4
     - 2
     - rail
   * - M5
     - 13
     - 4
     - 2
     - gate
   * - M6
     - 24
     - 4
     - 2
     - rail
   * - M7
     - 13
     - 4
     - 2
     - gate
   * - M8
     - 24
     - 4
     - 2
     - rail

2 Columns
=========

The stand-in of the follow bench sets VAG at VDD minus the VSG of a DTMOS replica of M1 fed by an ideal sink. The estimate reads that VSG from the tables at the replica's density, with the replica holding as many unit fingers as M1, and reads VGS of M3 at its own density for the same current. Both lookups use L of the unit and VDS = 0.2 V. The columns are listed below.

.. list-table::
   :header-rows: 1

   * - Column
     - Meaning
   * - Estimate
     - Larger of VSG + 4 UT + 60 mV (M6 sinks 0.6 uA at Vy = -60 mV) and VGS(M3) + 4 UT (M1 saturated)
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
