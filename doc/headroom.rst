=============================================
nervequad sizer: headroom of the follow row
=============================================

1 Design point
==============

The CCII runs its input pair from VSG = VDD - VAG, and VAG is set by a DTMOS replica of M1. Until the bias block exists, the follow bench makes VAG from six kit DTMOS fingers (W = 4 um, L = 2 um) fed by an ideal 100 nA sink. The follow row (follow_err, at most 10 %) is the row that gives way at 0.4 V and -40 C. This record holds its analysis (design review, finding R3) and three attempts at cold_lo.

Every figure below was simulated on the schematic netlist of ccii as written by the size step on 2026-12-24, whose devices are listed below. All runs were made on 2026-12-24 on a machine of 8 cores with 8 workers.

.. list-table::
   :header-rows: 1

   * - Device
     - M1
     - M2
     - M3
     - M4
     - M5
     - M6
     - M7
     - M8
   * - Fingers (4 um by 2 um)
     - 6
     - 6
     - 11
     - 11
     - 13
     - 24
     - 13
     - 24

2 Headroom conditions
=====================

The table estimate of the lowest supply uses two conditions of the headroom targets ("nervequad sizer: architecture", section 3.3). The replica VSG is read at the replica's density, with the replica holding as many fingers as M1, and VGS of M3 is read at its own density for the same current. Both lookups use L = 2 um and VDS = 0.2 V. The conditions are listed below.

.. list-table::
   :header-rows: 1

   * - Condition
     - Reason
   * - VAG = VDD - VSG(replica) of at least 4 UT + 60 mV
     - M6 sinks the 0.6 uA of the load at Vy = -60 mV
   * - VDD - VGS(M3) of at least 4 UT
     - M1 stays saturated

The estimate without the 4 UT terms is also given, because those margins are targets, not limits. The condition VDD - VAG of at least 4 UT + 60 mV reduces to VSG(replica) of at least 4 UT + 60 mV, which the supply does not change, so it is reported as a margin. The condition on VSD(M2) and VDS(M4) is left out, because it applies only where the supply allows.

3 Feasibility map
=================

The report "nervequad sizer: feasibility map of the follow row" (section 1) gives the lowest holding supply at every process corner and temperature. Its tt rows are repeated below from ``tclsh sizer/nq.tcl feasibility``, run on 2026-12-24.

.. list-table::
   :header-rows: 1

   * - Process
     - Temp (C)
     - VSG replica (mV)
     - VGS M3 (mV)
     - Estimate (mV)
     - Without margins (mV)
     - Error at 0.4 V (%)
     - Lowest VDD (V)
   * - tt
     - -40
     - 355
     - 372
     - 496
     - 415
     - 3.94e7
     - none
   * - tt
     - 27
     - 248
     - 301
     - 412
     - 308
     - 19.8
     - 0.450
   * - tt
     - 85
     - 159
     - 240
     - 363
     - 240
     - 6.08
     - 0.350

At -40 C no process corner holds the row at any supply up to 0.6 V. At 27 C only tt, ff and fs hold, from 0.450, 0.425 and 0.475 V. At 85 C every corner but fs holds from 0.400 V or lower.

4 Analysis
==========

At cold_lo the replica needs VSG = 0.355 V by the tables (0.347 V in simulation), so VAG sits 53 mV above VSS. The table estimate of the lowest supply at tt and -40 C is 0.496 V, or 0.415 V without the margins. Both conditions miss at 0.4 V, and the mirror condition alone (VGS(M3) = 0.372 V) leaves M1 only 28 mV of VSD.

Headroom is not the only cause. At -40 C the error stays above 360 % up to 0.6 V, and the follow bench at cold_hi reads Rx = -87.0 kohm. A negative Rx means that the class-AB path through M6, (W6/W3) gm1, outweighs gm5 A1 at -40 C, so X runs away from Y at any supply. A supply or bias law alone cannot correct this, and the three attempts below all leave it in place.

The windows of "nervequad sizer: architecture" (section 3.3) need the replica current at -40 C to fall to 4.66 nA (VSG = 260 mV at 0.4 V), against 100 nA at 27 C. At 85 C they need 178 to 361 nA. The ratio over temperature is therefore at least 38, against 1.54 for a PTAT law, in line with the design review of the architecture, finding R3.

5 Attempts at cold_lo
=====================

5.1 Steeper bias law
--------------------

The stand-in current was changed to emulate three laws. PTAT gives 77.68 nA at -40 C and 119.3 nA at 85 C. The window law gives 4.66 nA at -40 C, which places VSG at 260 mV. The mirror law gives 14.6 nA at -40 C, at which VGS(M3) + 4 UT is 0.4 V. The window and mirror laws keep 100 nA at 27 and 85 C. The figures below are from ``::nq::feasibility::follow`` and ``::nq::feasibility::map`` of the sized netlist with these currents, run on 2026-12-24. The supply current is that of the CCII alone.

.. list-table::
   :header-rows: 1

   * - Law
     - Current at -40 C (nA)
     - VAG at cold_lo (mV)
     - Error at cold_lo (%)
     - Rx at cold_lo (kohm)
     - Supply current at cold_lo (uA)
     - Error at tt (%)
     - Supply current at tt (uA)
     - Error at hot_lo (%)
   * - 100 nA, as built
     - 100
     - 53.5
     - 3.94e7
     - 1.09e6
     - 0.175
     - 4.35
     - 0.610
     - 6.08
   * - PTAT
     - 77.68
     - 61.6
     - 1.89e7
     - 4.51e5
     - 0.139
     - 4.35
     - 0.610
     - 9.11
   * - Mirror
     - 14.6
     - 113.1
     - 2.75e6
     - 6.61e4
     - 0.027
     - 4.35
     - 0.610
     - 6.08
   * - Window
     - 4.66
     - 144.9
     - 1.65e6
     - 3.79e4
     - 0.0089
     - 4.35
     - 0.610
     - 6.08

The window law opens the headroom but leaves the CCII 8.9 nA, and Rx rises to 38 Mohm against the 10 kohm that the row needs. Under PTAT the hot_lo error rises from 6.08 to 9.11 %, close to the limit. No law holds the row at any supply at -40 C in the map, and cold_hi stays unmet (529 % under PTAT).

5.2 nfet with gate and body tied
--------------------------------

M3, M4, M6 and M8 were given body = gate (70 fingers) in a netlist variant made by ``::nq::feasibility::body_variant``. The figures below are from ``::nq::feasibility::follow`` of that variant, run on 2026-12-24.

.. list-table::
   :header-rows: 1

   * - Corner
     - Error (%)
     - Rx (kohm)
     - Supply current (uA)
   * - tt
     - 3.03
     - 5.48
     - 0.633
   * - cold_lo
     - 1.45e8
     - 4.83e6
     - 0.179
   * - cold_hi
     - 7.89e6
     - 2.42e5
     - 0.223
   * - hot_lo
     - 2.53
     - 8.94
     - 0.669
   * - ss
     - 14.2
     - 7.92
     - 0.588

The tt run needed ngspice's fallback from dynamic to true gmin stepping, which the project's log check counts as a failed run. Its figures above were read from the log after the fallback converged. In the map of the variant, 7 of the 15 scans needed the same fallback, and the tt scan at 27 C and 0.4 V read 5.83 % with gmin stepping and 13.2 % when the run went straight to source stepping (``option gminsteps=0``, run on 2026-12-24). The variant therefore has more than one DC solution near its operating point. At tt and -40 C the scan converged without a fallback and gave no supply that holds.

The body of every nfet stays tied to VSS. The tied body gives no gain at cold_lo (1.45e8 % against 3.94e7 %), its operating point depends on the solver's path, and it would need a deep n-well around an isolated p-well for each device.

5.3 Lower replica and input-pair density
----------------------------------------

M1, M2 and the replica were given 12 and then 24 fingers at the same 100 nA, in design variants of the sized design run through the netlist writer. The figures below are from ``::nq::feasibility::follow`` and ``::nq::feasibility::map`` of those variants, run on 2026-12-24.

.. list-table::
   :header-rows: 1

   * - Fingers of M1, M2 and replica
     - VAG at cold_lo (mV)
     - Error at cold_lo (%)
     - Supply current at cold_lo (uA)
     - Error at tt (%)
     - Supply current at tt (uA)
     - Error at hot_lo (%)
     - Error at cold_hi (%)
   * - 6, as built
     - 53.5
     - 3.94e7
     - 0.175
     - 4.35
     - 0.610
     - 6.08
     - 372
   * - 12
     - 75.7
     - 2.24e7
     - 0.181
     - 4.59
     - 0.621
     - 7.27
     - 346
   * - 24
     - 97.1
     - 1.18e7
     - 0.187
     - 4.92
     - 0.633
     - 8.02
     - 2.06e4

Each doubling lowers the replica VSG by about 23 mV at -40 C, which is far short of the 95 mV that the sink condition needs, and M3 is not changed by it. With 24 fingers the cold_hi run settled at a supply current of 25.2 uA, a latched state. The hot_lo error rises towards the limit, and at 85 C the fs density of 24 fingers falls below the table, so its estimate is left out of that map.

6 Result
========

The follow row stays unmet at cold_lo, and its record holds the three attempts of section 5. None of them brings the error below 1e6 %, because at -40 C Rx is negative at every supply as well as short of headroom at 0.4 V. A fix must lower (W6/W3) gm1 against gm5 A1 at -40 C before a bias law is chosen for the headroom windows.
