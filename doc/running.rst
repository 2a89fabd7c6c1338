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

More VSD for M5 and M7 would make the Z copy less sensitive, but costs supply current: M1 and M2 take their current from VSG = VDD - VAG, and 20 mV more VSG raised the filter's own current from 3.54 to 5.79 uA in attempt 1; the filter and the bias block draw 4.30 uA at ff, 0.6 V, 85 C of the 5 uA limit. A lower VAG at ff and 85 C alone is not enough either (attempt 1).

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

Steps 1 to 3 leave the 0.6 V case without a solution. Steps 4 and 5 give both cases a solution within the 40 mV of the band-pass bench, and step 5 brings the 0.6 V case within 10 mV, but both move hot_lo, where the start-up row holds as built, past its 10 mV. The rows stay unmet with the figures of section 1.

4 Open points
=============

The mend needs an X - Y offset within a few mV at 85 C at 0.4 and 0.6 V and at tt and ff, which the three parts of section 2 do not give with any sizing run, or more VSD for M5 and M7 at ff and 85 C within the 5 uA limit. Neither is found. The crossings of the filter at ff and 85 C are these two rows; the other crossings were run on the CCII alone ("nervequad sizer: bias block datasheet", section 9).
