=====================================
nervequad sizer: X loop bandwidth
=====================================

1 Design point
==============

The X loop runs from X through M1 to B, through the mirror M3 and M4 to the high-gain node A, and back to X through M5. Its compensation is a MiM capacitor CC from X to CM in series with an xhigh_po resistor RC from CM to A. The loop is loaded by the biquad's R1 and C1 in series (280 kohm and 56 pF), which leave X without a DC load. The row x_loop_bandwidth asks for a closed-loop bandwidth of at least 100 kHz, ten times f0, at every corner. It is least at cold_lo (0.4 V, -40 C), where the bias law gives the least current, and this record works at that corner.

The analysis and the grid of this record were made on the design with 2 res_unit (233 kohm at the kit's nominal 2000 ohm/sq) and 16 mim_unit (13.0 pF), for which ``signoff run signoff/nervequad.toml`` on the extracted layout read 35.4 kHz at cold_lo and the loop bench on the schematic 37.9 kHz. The design now carries RC of 4 res_unit and CC of 6 mim_unit, with M6 and M8 behind the gate filter of "nervequad sizer: X loop with the follow load held" (attempt 12). The sign-off of the commit that carries that change reads 53.3 kHz at cold_lo and 64.1 kHz at cold_hi after extraction, and 287 to 595 kHz at the other seven corners. The row is unmet at the two cold corners and stands in ``signoff/pending`` with those figures.

2 Analysis
==========

The dominant pole is set by CC, so the open-loop crossover is close to gm1 / (2 pi CC). The sizer's tables give the values below for the present sizing. The closed-loop -3 dB frequency sits above the crossover because of the peaking of the loop.

.. list-table::
   :header-rows: 1

   * - Temp (C)
     - M1 current (nA)
     - gm1 (uS)
     - gm5 (uS)
     - 1/gm5 (kohm)
     - gm1 / (2 pi CC) (kHz)
   * - -40
     - 50.9
     - 1.77
     - 5.95
     - 168
     - 21.6
   * - 27
     - 107.1
     - 3.11
     - 10.2
     - 98
     - 38.0
   * - 85
     - 203.8
     - 5.10
     - 16.4
     - 61
     - 62.2

A bandwidth of 100 kHz at -40 C needs about 4.6 times the gm1 / CC of the design. Three levers act on it, and each is bounded by another corner.

The first lever is RC. Its zero cancels the second pole, so the cold bandwidth rises steeply with RC. At 85 C gm5 is 2.8 times larger, and a resistor that suits -40 C lets the loop through A and RC ring at about 1 MHz. The resistor that each end wants follows 1/gm5, which the law moves by 2.8 times, so no fixed value serves both.

The second lever is CC. A smaller CC raises the crossover at every corner in proportion, and the margin falls at every corner, because the second pole does not move with CC.

The third lever is the current at -40 C. The law already rises only 4 times from -40 to 85 C, against 12 times in the plan (design review, finding R11), and the VAG window at 0.4 V and -40 C takes no more current at the replica's density (the sizer's x_low margin is already 17 mV short of its target at cold_lo). More current at -40 C therefore needs a lower density in M3 and the replica, which the follow row at cold_lo does not allow (section 3.3).

The lever left is a compensation resistor whose value tracks 1/gm5, such as a MOS device in triode biased from the reference. The stand-in offers no such bias, so it comes with the bias block.

3 Attempts
==========

Every attempt below ran on the schematic with the project's loop, quiet and follow benches at cold_lo, tt, hot_hi and ff at 0.6 V. The figures are those of "nervequad sizer: X loop bandwidth runs" (section 1), written by ``tclsh studies/loop/bandwidth.tcl`` from the sizing of ``make size``.

3.1 Larger RC
-------------

RC was raised from 2 to 6, 8 and 16 units at 16 units of CC. The bandwidth at cold_lo rises to 137, 255 and 323 kHz, so the row would be met. At hot_hi the margin falls to 0.6, 6.8 and 16.1 deg, and the quiet bench shows limit cycles of 17.3, 128 and 216 mV. At 16 units tt and ff oscillate as well. No larger RC is stable at hot_hi.

3.2 Smaller CC
--------------

CC was cut from 16 to 12 and 8 units at 2 units of RC, and to 8 units at 1 unit of RC. The bandwidth at cold_lo rises to 48.4, 65.6 and 66.5 kHz, while the margin there falls from 43.7 to 41.7, 35.0 and 25.5 deg, and that at tt to 45.9, 34.2 and 18.7 deg. Halving CC gains 1.7 times in bandwidth, short of the 2.6 times that the row needs, at a margin that no longer holds the step rows.

3.3 Mirror density
------------------

The VB target at -40 C was raised from 0.266 to 0.290 and 0.310 V, and the CCII sized again. M3 to M8 then need fewer fingers and put less gate area on B. The bandwidth at cold_lo stays at 36.1 and 32.2 kHz, so the pole at B is not what limits it, and the follow error at cold_lo rises to 10.57 and 17.92 %, past its limit.

3.4 Mixed steps
---------------

With 3 units of RC and 10 of CC the bandwidth at cold_lo is 56.5 kHz at 46.1 deg, and the margin at hot_hi falls to 26.8 deg. With 4 units of RC and 32 of CC the bandwidth is 18.4 kHz.

4 Result
========

The row stays unmet at cold_lo. Every figure above 66.5 kHz comes with a loop that oscillates at hot_hi (137 kHz with 6 units of RC and up). Among the variants that are quiet at every corner the best figure is 66.5 kHz, at a margin of 25.5 deg at cold_lo and 18.7 deg at tt. The design keeps 2 units of RC and 16 of CC, which gives 37.9 kHz on the schematic and 35.4 kHz after extraction at cold_lo, with the quiet bench still at every corner and a margin of 59.2 deg at hot_hi on the schematic.
