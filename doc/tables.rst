==============================
nervequad sizer: gm/ID tables
==============================

1 Contents
==========

The tables in ``tables/`` hold the weak-inversion behaviour of the two lvt devices of the design, ``sky130_fd_pr__pfet_01v8_lvt`` and ``sky130_fd_pr__nfet_01v8_lvt``, each with its body tied to its gate (DTMOS) and with its body at its rail. One file holds one process corner and temperature, so there are 15 files for the corners tt, ss, ff, sf and fs at -40, 27 and 85 C. ``sizer/gmid.tcl`` writes them, and ``make tables`` runs it.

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

Model loading dominates a run, so one ngspice process sweeps every device, body connection, L and VDS of one corner and temperature. The table step measures one bare model load first, alone, and prints its CPU time against that floor. The ``make tables`` run that wrote the committed tables printed the line below, on a machine of 8 cores with 8 workers.

.. code-block:: text

   tables: 15 processes, CPU 66.2 s, floor 15 x 3.6 s = 54.7 s (ratio 1.21), wall 9.4 s on 8 workers

The sweeps therefore cost about as much again as a fifth of the model loads. A second run, with ``NQ_WORKERS=2`` and pinned to two cores by ``taskset -c 0,1``, printed the line below. Its bare load read 6.5 s against 3.6 s above, so the ratio varies by about a third from run to run on a shared machine.

.. code-block:: text

   tables: 15 processes, CPU 89.8 s, floor 15 x 6.5 s = 97.3 s (ratio 0.92), wall 46.3 s on 2 workers
