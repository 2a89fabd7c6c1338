==========================================
nervequad sizer: gm/ID and passive tables
==========================================

1 Contents
==========

The gm/ID tables in ``tables/`` hold the weak-inversion behaviour of the two lvt devices of the design, ``sky130_fd_pr__pfet_01v8_lvt`` and ``sky130_fd_pr__nfet_01v8_lvt``, each with its body tied to its gate (DTMOS) and with its body at its rail. One file holds one process corner and temperature, so there are 15 files for the corners tt, ss, ff, sf and fs at -40, 27 and 85 C. ``sizer/gmid.tcl`` writes them, and ``make tables`` runs it.

The sweep grid is listed below.

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
   * - VGS
     - 0 to 0.6 V in steps of 5 mV
   * - VDS
     - 0.1, 0.2 and 0.3 V
   * - L, pfet
     - 0.35, 0.5, 1, 2 and 4 um
   * - L, nfet
     - 0.15, 0.5, 1, 2 and 4 um
   * - W
     - 4 um, one finger, the width of the leaf cells

Each row holds VGS, ID/W, gm/ID, gds/ID, and the gate and drain capacitances per width. ID is the channel current of the model, because at the top of a DTMOS sweep the drain-body junction conducts and the drain terminal current turns over. For DTMOS, gm/ID holds gm + gmbs. The drain capacitance is cdd plus the junction term capbd of a device with no drawn diffusion area, so the extracted layout adds to it. A cold curve whose channel current is not positive at its lowest points starts above them.

2 Lookup
========

A query names the corner, temperature, device, body connection, L and VDS, and gives VGS, ID/W or gm/ID. The other columns are interpolated between grid points, ID/W in its logarithm. The search walks down from the top of the curve and stops where the axis turns, so gm/ID is read only above its peak. L and VDS must be grid values. A query outside a curve, or of a corner, L or VDS that the tables do not hold, is an error.

3 Reference values
==================

The values below were read from the committed tables by lookup at 10 nA/um, tt, L = 1 um and VDS = 0.2 V.

.. list-table::
   :header-rows: 1

   * - Device
     - Body
     - VGS at -40 C
     - gm/ID at -40 C
     - VGS at 27 C
     - gm/ID at 27 C
     - VGS at 85 C
     - gm/ID at 85 C
   * - pfet
     - DTMOS
     - 0.359 V
     - 28.8 /V
     - 0.253 V
     - 25.3 /V
     - 0.163 V
     - 22.7 /V
   * - pfet
     - rail
     - 0.474 V
     - 21.4 /V
     - 0.329 V
     - 19.6 /V
     - 0.211 V
     - 17.7 /V
   * - nfet
     - DTMOS
     - 0.340 V
     - 39.6 /V
     - 0.285 V
     - 32.3 /V
     - 0.238 V
     - 27.6 /V
   * - nfet
     - rail
     - 0.416 V
     - 32.9 /V
     - 0.348 V
     - 27.0 /V
     - 0.291 V
     - 23.1 /V

1/UT is 49.8, 38.7 and 32.4 /V at -40, 27 and 85 C, so every DTMOS value lies below it and above the rail device's.

4 Cost
======

One ngspice process loads the library section of one process corner and sweeps every device, body connection, L and VDS at -40, 27 and 85 C in turn, with ``set temp`` before each sweep. The section is written into the deck as its own cards (``.param`` and ``.include`` lines with whole paths), because a ``.lib`` card makes ngspice open the files of every section of the combined library. The table step measures one bare load first, alone, with one pfet and one nfet, and prints its CPU time against that floor. The run below, with ``NQ_WORKERS=2`` and pinned to two cores by ``taskset -c 4,5``, wrote tables equal to the committed ones in every character, all 15 of them and the passive table.

.. code-block:: text

   tables: 5 processes, CPU 5.5 s, floor 5 x 0.3 s = 1.5 s (ratio 3.70), wall 3.3 s on 2 workers

The same step at commit 6b27a55, with a ``.lib`` card and one process for each corner and temperature, printed the line below on the same two cores. Its floor deck held no device, so it measured the library's parse alone.

.. code-block:: text

   tables: 15 processes, CPU 68.2 s, floor 15 x 5.1 s = 77.0 s (ratio 0.89), wall 36.1 s on 2 workers

5 Passive units
===============

``tables/passives.tsv`` holds one res_unit (``sky130_fd_pr__res_xhigh_po_0p69``, L = 40.16 um) and one mim_unit (``sky130_fd_pr__cap_mim_m3_1``, 20 um x 20 um) as the kit models them. ``sizer/passive.tcl`` writes it in the table step, with one ngspice run for each of the kit sections tt, hh (res high, cap high) and ll (res low, cap low). The ss and ff sections read the typical passive files, so a corner maps to a section by its res and cap alone. R is read at 0.1 V DC with the body at 0, and C from the current at 1 MHz. The model and sizes come from the units of ``design/default.tcl``.

The figures at 27 C are listed below.

.. list-table::
   :header-rows: 1

   * - Section
     - Unit R
     - Unit C
     - Body tc1
   * - tt
     - 126.69 kohm
     - 812.0 fF
     - -2.47e-3 /K
   * - hh
     - 145.68 kohm
     - 914.0 fF
     - -2.62e-3 /K
   * - ll
     - 107.69 kohm
     - 715.9 fF
     - -2.32e-3 /K

The unit R includes the two head resistances and the width offset of the model, so it lies 8.8 % above 2000 ohm/sq x 40.16/0.69. The MIM model has no edge term. Its W and L each grow by 0.15 um at tt.

The body of the xhigh_po model is a behavioural resistor, whose temperature coefficients ngspice does not apply. The simulated R therefore stays within 0.02 % from -40 to 85 C. The table carries the body's tc1 and tc2 as the kit gives them for each section (tc2 = 2.7e-6 /K2), about their reference temperature of 25 C, and ``::nq::passive::silicon_r`` applies them. The silicon estimate of a tt unit is listed below.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Simulated R
     - Silicon estimate
   * - -40 C
     - 126.68 kohm
     - 148.46 kohm
   * - 27 C
     - 126.69 kohm
     - 126.06 kohm
   * - 85 C
     - 126.67 kohm
     - 109.13 kohm
