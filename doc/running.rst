=====================================================
nervequad sizer: running state at fast and hot
=====================================================

1 Rows
======

The filter must have its running state wherever the specification binds, 0.4 to 0.6 V and -40 to 85 C. The nine corners of the lock hold ff at 0.5 V and 27 C only, so two own rows add ff at 85 C with 0.4 and 0.6 V: f0_bp_ff_hot on the ``bandpass`` bench and startup_settle_ff_hot on the ``startup`` bench, both with the limits of their locked rows. Both miss and stand in ``signoff/pending``. The figures below are from ``signoff sim signoff/nervequad.toml bandpass --schematic`` and ``signoff sim signoff/nervequad.toml startup --schematic --corner ff --at temp=85 --at vdd=0.4,0.6`` on commit 216dc7c with the two rows added.

.. list-table::
   :header-rows: 1

   * - Condition
     - bandpass
     - startup, 0.1 ms ramp
     - startup, 1 ms ramp
   * - ff, 0.4 V, 85 C
     - latched: VO1 59.7 mV, VO2 58.7 mV above VAG
     - 59.7 mV (VO1 at VDD)
     - 336.6 mV (the latch near VSS)
   * - ff, 0.6 V, 85 C
     - latched: VO1 61.4 mV, VO2 61.1 mV above VAG
     - 61.5 mV (VO1 at VDD)
     - 61.0 mV (VO1 at VDD)

2 Analysis
==========

VAG sits one replica VSG under VDD. At ff and 85 C that VSG is 62 mV at both supplies, so M5 and M7, which source X and Z from VDD, keep about 2 UT of VSD. Their current then depends on VSD by e^(-VSD/UT) / (1 - e^(-VSD/UT)), about 0.16 per UT.

In mode ii X has no DC load, so M5 carries M6's current, and Z carries the difference of the copies, M7 - M8. With X above VO2 by the CCII's offset, M7 has the larger VSD, and Z sources a current that grows with the offset. The balance study ("nervequad sizer: biquad balance at fast and hot") reads the filter's imbalance at VO2 = VAG: 104 nA at 0.6 V with an offset of 13.3 mV and 52 nA at 0.4 V with 7.6 mV, against 1.7 nA at tt and 7.0 nA at hot_hi. R2 returns about 2.2 uS to VAG, while the Z copy's error rises with VO2 as M7's VSD shrinks, so the restoring conductance near VAG is near zero and no DC solution lies within 40 mV of VAG. The offset comes from the first stage: M2 drains into A, one M5 VSG under VDD, and M4 into A, while M1 and M3 meet at B near 0.14 V; at 0.6 V the difference in drain voltage of M3 and M4 is 0.37 V.

The offset has three parts, which the study's variants take apart (figures at ff, 0.6 V, 85 C; built +13.3 mV):

.. list-table::
   :header-rows: 1

   * - Part
     - Sign
     - Variant that removes it
     - Offset left (mV)
   * - M1 against M2: M2 drains into A with one M5 VSG of VSD, M1 into B with VDD - B
     - positive, grows with VDD
     - eq_m1 (M1's drain held at A)
     - +4.6
   * - M4 against M3: M4's drain at A, M3's at B, drain-induced barrier lowering of the 0.5 um nfets
     - positive, grows with VDD
     - eq_m4 (M4's drain held at B)
     - +4.3
   * - Junctions of the 168 nfet fingers, whose p-wells all sit on B
     - negative at 85 C (-4.7 mV here, -8.1 at hot_lo), positive at -40 C (+17.5 at cold_lo)
     - bare_n (nfet junctions removed)
     - +18.0

With both drain parts removed (eq_both) the offset is -4.1 mV at ff, 0.6 V, 85 C and -7.7 to -7.9 mV at tt and 85 C, and the filter then settles 5 to 13 mV below VAG with VO1 12.6 to 17.4 mV below it, over the 10 mV of the start-up row. The built sizing meets that row at hot_lo (VO1 -1.9 mV) only because the positive drain parts cancel the junction part at 0.4 V. The drain parts change with VDD, the junction part with temperature and process (at 85 C it is -8.1 mV at hot_lo against -4.7 mV at ff, 0.6 V), so no one sizing holds the sum within a few mV at 0.4 and 0.6 V, tt and ff, at 85 C.

More VSD for M5 and M7 at ff and 85 C means a lower VAG there. At a fixed current a lower VAG costs supply current: M1 and M2 take their current from VSG = VDD - VAG, and 20 mV more VSG raised the filter's own current from 3.54 to 5.79 uA in attempt 1; the filter and the bias block draw 4.30 uA at ff, 0.6 V, 85 C of the 5 uA limit. At a fixed current VAG moves down only with the current density of the replica REP, which sets it, and of M1 and M2, which copy it (attempts 6 and 7). The density moves VDD - VAG by about the same at both ends of the range, where the rows bound it from both sides at 0.4 V:

.. list-table::
   :header-rows: 1

   * - Condition
     - Bound
     - Built
     - REP, M1, M2 at three times the density
   * - cold_lo (tt, 0.4 V, -40 C)
     - VAG high enough that X at Vy = -60 mV leaves M6 its VDS: VDD - VAG no more than about 280 mV (follow_err 7.9 % at 277 mV, 31.6 % at 330 mV)
     - 277.3 mV
     - 315.9 mV (a third of the fingers), 329.5 mV (L 6)
   * - ff, 0.4 and 0.6 V, 85 C
     - VSD of M5 and M7 for the Z copy: both rows met at 110 mV with the offset of attempt 4 (attempt 7), no running state at 62 mV
     - 62.3 mV
     - 102.4 mV (a third of the fingers), 110.4 mV (L 6)

The replica's VSG spans 215 mV from cold_lo to ff and 85 C, and the rows leave a window of about 170 mV. A density step moves both ends alike (+38.6 and +40.1 mV for a third of the fingers, +52.2 and +48.1 mV at L 6), so it slides the window but does not narrow it. Narrowing it takes a steeper law, and the replica's VSG moves by about 36 mV for a factor e of current at either end (the study's third of the fingers: 38.6 and 40.1 mV for a factor of 3). Some 40 mV more at ff and 85 C thus needs three times the current there, against 4.30 of 5 uA; some 40 mV less at cold_lo needs a third of the current there, where x_loop_bandwidth is already under its limit (37.8 kHz) and M6's quiescent current is sized for the follow load. The figures of the window are from the balance study and the follow runs of attempts 6 and 7.

The second bound is the offset at hot_lo. With the drain parts cut by the nfets at L 2 (attempts 4, 5 and 7) the junction part is left alone at 85 C, and VO1 settles 12.9 to 14.2 mV below VAG at hot_lo whatever VDD - VAG is (103 mV in attempt 4, 158 mV in attempt 7), because VO1 carries the offset itself as well as VO2's deviation.

3 Attempts
==========

Each attempt moves one lever by a large step, on the schematic netlists, with the balance study. The table of every variant and corner is in "nervequad sizer: biquad balance at fast and hot".

.. list-table::
   :header-rows: 1

   * - #
     - Lever
     - Step
     - ff, 0.4 V, 85 C
     - ff, 0.6 V, 85 C
     - Cost
   * - 1
     - VAG lower, from an ideal source
     - 80 and 100 mV under VDD against 62 mV
     - no solution at 80 mV; one 13 mV above VAG at 100 mV
     - no solution (79.0 and 64.2 nA)
     - the filter alone draws 3.54 and 5.79 uA
   * - 2
     - M5 and M7 denser, so that M2 keeps more VSD
     - 15, 10 and 8 fingers against 29
     - no solution at 15; 9 mV at 10; 3 mV at 8
     - no solution (75.2 and 64.3 nA); at 8 fingers the sweep at four other corners lands in a state with X 101 to 474 mV below VO2
     - none at 10 fingers in the supply; the X loop's margin and the copy mismatch not run
   * - 3
     - M3 and M4 at L 2, less drain-induced barrier lowering
     - 21 fingers at L 2; 30 fingers at L 2 with M5 and M7 at 15
     - a solution 5 and 3 mV below VAG
     - no solution (47.5 and 38.0 nA, offset 3.9 and 4.1 mV)
     - 5.70 and 4.91 uA at 0.6 V, because B rises and M6 copies it; a new leaf cell
   * - 4
     - M3, M4, M6 and M8 at L 2 (fingers kept, so the M6 and M8 copy ratios hold), M5 and M7 at 15 fingers
     - L 0.5 to 2; 29 to 15 fingers
     - a solution 7 mV below VAG, VO1 -9.0 mV
     - a solution 17 mV above VAG, VO1 +21.1 mV
     - hot_lo falls to VO1 -13.5 mV (met as built, -1.9 mV); a new leaf cell
   * - 5
     - as 4, with M1 and M2 at L 4 (72 fingers, W/L kept)
     - L 2 to 4
     - a solution 9 mV below VAG, VO1 -12.2 mV
     - a solution 3 mV above VAG, VO1 +4.1 mV
     - hot_lo VO1 -14.2 mV and hot_hi -8.5 mV; twice the input pair's area
   * - 6
     - REP and MA of the bias block and M1, M2, M9 and M10 at three times the current density, so that VAG moves down with every current ratio kept
     - a third of the fingers (in_w3); L 2 to 6 (in_l6)
     - in_w3: no solution (28.4 nA); in_l6: f0 7.74 kHz with Q 3.44, VO1 +20.5 mV
     - in_w3: no solution (42.2 nA); in_l6: latched (a solution 17 mV above VAG, VO1 +36.0 mV)
     - VAG at cold_lo 84.1 mV (in_w3) and 70.5 mV (in_l6) against 122.7 mV; follow_err at cold_lo 31.6 % (in_l6, at most 10, 7.93 % as built)
   * - 7
     - as 6 at L 6, with the edits of 4
     - L 6 and the edits of 4 (in_l6_n_l2)
     - f0 10.07 kHz, Q 1.14; start-up 5.24 mV (both rows met)
     - f0 10.27 kHz, Q 1.16; start-up 1.45 mV (both rows met)
     - cold_lo: VAG 70.5 mV, follow_err 16.0 %, the band-pass latched; hot_lo start-up 13.42 mV (met as built); Q 0.86 to 1.01 at the eight other corners of the lock against 1.10 to 1.51 as built

Steps 1 to 3 leave the 0.6 V case without a solution. Steps 4 and 5 give both cases a solution within the 40 mV of the band-pass bench, and step 5 brings the 0.6 V case within 10 mV, but both move hot_lo, where the start-up row holds as built, past its 10 mV. Step 6 is the premise check of section 2: VAG moves down at every corner alike, and the cold corner loses the follow row before ff and 85 C gains a running state at 0.6 V. Step 7 meets both rows at ff and 85 C on the schematic, with 110 mV of VDD - VAG and the offset of step 4, and loses cold_lo and hot_lo. The rows stay unmet with the figures of section 1.

The f0, Q and start-up figures of steps 6 and 7 are from ``signoff sim signoff/nervequad.toml follow bandpass --schematic`` and ``signoff sim signoff/nervequad.toml startup --schematic --corner ff --at temp=85 --at vdd=0.4,0.6`` (and ``--corner hot_lo``) on a working tree of 542d1dd with netlist/bias.spice and netlist/ccii.spice edited as in the study's variants; the solutions, VO1 and VAG are the study's. The study's VO1 at the solution of step 7 at ff, 0.4 V, 85 C, -5.8 mV, and the start-up bench's final VO1 there, -5.24 mV, are two simulations of the same point, as are the study's VAG at cold_lo as built, 122.7 mV, and the follow bench's, 122.72 mV.

4 Open points
=============

A mend needs, at 0.4 V, about 110 mV of VDD - VAG at ff and 85 C with VAG no lower than about 120 mV at cold_lo, that is a replica VSG that spans no more than about 170 mV from tt, -40 C to ff, 85 C at the currents the rows need, where the DTMOS replica of M1 spans 215 mV (section 2); and an X - Y offset within a few mV at hot_lo once the drain parts are cut (attempts 4, 5 and 7). Neither is found with the devices and the current of the plan, and the rows stay unmet with the figures of section 1. The filter's crossings are in section 5.

5 Crossings on the filter
=========================

The crossings of the specification's box, run on the filter as built with ``signoff sim signoff/nervequad.toml bandpass startup --schematic --corner ss --at temp=-40 --at vdd=0.4,0.6`` on 542d1dd; the fast and hot pair is section 1. The start-up figures are the worst of the six modes and two ramps; the limits are those of the lock's rows.

.. list-table::
   :header-rows: 1

   * - Crossing
     - f0 (kHz), Q
     - Start-up settle (mV)
     - Release (ms)
     - Recovery (mV)
   * - ss, 0.4 V, -40 C
     - 7.89, 3.08
     - 66.3 (at most 10)
     - 8.55 (at most 6.5)
     - 63.8 (at most 10)
   * - ss, 0.6 V, -40 C
     - 12.47, 1.44
     - 142.2
     - 8.81
     - 261.8
   * - ff, 0.4 V, 85 C
     - latched
     - 336.6
     - not read
     - not read
   * - ff, 0.6 V, 85 C
     - latched
     - 61.5
     - not read
     - not read

The sf, 0.4 V, -40 C and fs, 0.4 V, 85 C crossings were not run on the filter: the corners of ``signoff sim`` are those of the lock, which hold no sf or fs, and the corner study runs the CCII's benches only. On the CCII alone they miss the follow row ("nervequad sizer: bias block datasheet", section 9).
