=================================================
nervequad sizer: X loop with the follow load held
=================================================

1 Row
=====

Row follow_hold runs the follow row's circuit in time (benches/follow_hold.sp): Y held at -60, -45 and +60 mV against VAG, X loaded by 100 kohm, and the worst instantaneous error of X from 200 to 320 us with the offset at Vy = 0 removed, at most 10 %. With M6 and M8 on the gate filter of attempt 12o (section 3) the row is met after extraction at all nine corners, 4.31 to 7.93 % (cold_lo), in the sign-off of the commit that carries this record. Before it, with the gates of M6 and M8 on B, X oscillated at eight of the nine corners, 135.0 to 525.9 %, and held only at cold_hi (8.39 %).

2 Analysis
==========

X is driven back to itself along two paths that share M1 and B:

.. list-table::
   :header-rows: 1

   * - Path
     - Devices
     - Sign
     - Speed
   * - A path
     - X, M1, B (M3), M4, A, M5, X
     - negative
     - slow: A carries the Miller network RC and CC
   * - B path
     - X, M1, B (M3), M6, X
     - positive
     - fast: B is a diode node

Near DC the A path wins by the gain at A. The B path's gain is (I1 / I3) gm6 R at X, and when M6 sinks the load current IL = -Vy / 100 kohm its gm6 is at least IL / (n UT), so the B path alone has a gain of at least (I1 / I3) (-Vy) / (n UT), about 2 at Vy = -60 mV, whatever the load. Above the frequency where the compensated A path falls under it, the feedback at X is positive. At 27 and 85 C that gives the oscillation of a few hundred kHz; at cold_lo, where A slews slowly through CC, it gives a slow cycle at Vy = -45 mV in which X falls away as soon as the A path lets go. At Vy = -60 mV at cold_lo, where X holds, it sits 63 mV (about 3 UT) above VSS; whether M6's short VDS there takes gain from the B path was not run apart. Near Vy = 0 and at +60 mV, where M5 carries the load, the B path stays under the A path and X holds.

The B path is also what sinks the load: X falls, M1 draws more, B rises and M6 carries the load current, with the A path trimming the error. A mend must take the B path under unity above the A path's crossover at every corner without slowing the A path, which sets the rows x_loop_bandwidth, loop_margin and x_loop_overshoot, and without taking away the sink.

3 Attempts
==========

In this section "built" and "as built" name the design before attempt 8: RC of 2 res_unit, CC of 16 mim_unit, and M6 and M8 with their gates on B. Each attempt moves one lever by a large step. The figures are from ``signoff sim signoff/nervequad.toml follow_hold loop step --schematic`` (attempts 2 and 3 with follow, openx, quiet and offset besides) on a working tree of e7d0b1c with netlist/ccii.spice edited as listed, VAG from the bias block on its schematic. The built design on the same runs (``signoff sim ... follow_hold loop step --schematic`` on e7d0b1c) is in the first row.

.. list-table::
   :header-rows: 1

   * - #
     - Edit
     - follow_hold
     - loop_margin
     - x_loop_bandwidth
     - x_loop_overshoot
   * - built
     - RC 2 res_unit, CC 16 mim_unit
     - 8.14 % at cold_hi; 487.3 % at rc_low, over 10 % at eight corners
     - 43.7 to 58.9 deg, under 45 at two corners
     - 40.3 to 215.8 kHz, under 100 at three corners
     - 5.7 to 28.8 %
   * - 1
     - 6 mim_unit from B to VSS (about 5 pF), which slows the B path
     - met at eight corners, 4.94 to 6.67 %; cold_lo 143.1 % (a cycle of 104 mV at Vy = -45 mV)
     - 29.8 to 46.1 deg, under 45 at seven corners
     - 35.7 to 134.4 kHz, under 100 at seven corners
     - 22.7 to 50.6 %, over 30 at five corners
   * - 2
     - RC 4 res_unit and 25 mim_unit from B to VSS
     - met at all nine, 4.94 to 7.93 %
     - 22.9 to 38.4 deg at all nine
     - 31.9 kHz at cold_lo, under 100 at two corners
     - 36.0 to 70.3 % at all nine
   * - 3
     - RC 3 res_unit; gates and bodies of M6 and M8 on a node BF behind 4 res_unit from B, with 12 mim_unit from BF to VSS
     - 10.12 % at cold_lo, met at the other eight
     - 34.0 to 53.7 deg, under 45 at three corners
     - 22.4 to 59.0 kHz at all nine
     - 13.2 to 45.1 %, over 30 at two corners

Attempt 1 quiets the eight corners of the fast oscillation, and attempt 2 the cold cycle as well, but a capacitor on B slows the A path as much as the B path, and both lose the loop rows where they hold now. Attempt 3 slows M6 and M8 alone, which keeps the A path's margin, but M6 then no longer adds to the loop's gain near crossover, and the bandwidth falls at every corner. Probe decks of the follow_hold circuit on the schematic, not kept, moved two more levers: M9 and M10 at 16 fingers each (I3 / I1 from 1.11 to 1.44) hold all nine corners with 5 pF on B, but raise the filter's current at ff, 0.6 V, 85 C from 4.30 to 5.15 uA and the filter's X - Y offset at cold_lo from -6.6 to -9.2 mV; with M6 and M8 at 48 fingers beside them, to keep the output current, cold_lo loses the load (65.1 %). None of attempts 1 to 3 was taken into the design.

Attempts 4 and 5 follow attempt 3 with the compensation cut to win the bandwidth back. M6 and M8 have their gates on a node BF behind R_BF res_unit from B, with C_BF mim_unit from BF to VSS; RC stays at 2 res_unit and CC is cut from 16 mim_unit. In attempt 4 M6 and M8 keep their unit, gate and body on BF. In attempt 5 they are plain nfets with the body on VSS (the nfet unit), 63 fingers each in 5a, 126 in 5b and 5c and 189 in 5d, so that no body junction current flows through R_BF. The figures are from ``signoff sim signoff/nervequad.toml follow_hold loop --schematic`` (attempt 5 with follow besides) on working trees of 542d1dd with netlist/ccii.spice edited, VAG from the bias block on its schematic. x_loop_bandwidth is listed where it falls under 100 kHz at one of the five corners where the row holds as built (tt, rc_low, hot_lo, hot_hi, ff).

.. list-table::
   :header-rows: 1

   * - #
     - R_BF (res_unit)
     - C_BF (mim_unit)
     - CC (mim_unit)
     - follow_hold over 10 % (%)
     - x_loop_bandwidth under 100 kHz (kHz)
     - loop_margin (deg)
   * - 4a
     - 4
     - 12
     - 8
     - none
     - tt 75, hot_lo 64, hot_hi 66, ff 81
     - 29.6 to 48.5, under 45 at seven
   * - 4b
     - 4
     - 24
     - 6
     - cold_hi 24.6
     - tt 93, hot_lo 77, hot_hi 81
     - 30.0 to 47.8, under 45 at seven
   * - 4c
     - 4
     - 24
     - 4
     - cold_lo 10.7, cold_hi 24.0
     - none
     - 30.4 to 47.8, under 45 at seven
   * - 4d
     - 4
     - 36
     - 6
     - cold_lo 24.9, cold_hi 51.5, rc_high 19.4
     - tt 92, hot_lo 76, hot_hi 79, ff 99
     - 30.5 to 47.9, under 45 at seven
   * - 4e
     - 4
     - 36
     - 4
     - cold_lo 24.4, cold_hi 60.0, rc_high 12.2
     - none
     - 31.0 to 48.0, under 45 at seven
   * - 4f
     - 2
     - 36
     - 6
     - cold_lo 20.2, cold_hi 44.7, rc_high 12.6
     - hot_lo 89, hot_hi 93
     - 21.0 to 38.0, under 45 at all nine
   * - 4g
     - 3
     - 24
     - 5
     - cold_lo 10.2, cold_hi 22.7, ss 100.0
     - hot_lo 99
     - 26.2 to 43.8, under 45 at all nine
   * - 4h
     - 8
     - 24
     - 8
     - cold_lo 42.4, cold_hi 26.5, hot_lo 10.3, rc_high 15.8
     - tt 62, rc_low 84, hot_lo 49, hot_hi 51, ff 66
     - 38.8 to 55.5, under 45 at cold_lo and cold_hi
   * - 4i
     - 16
     - 12
     - 3
     - cold_lo 41.8, cold_hi 11.1, hot_lo 40.0, hot_hi 23.8
     - none
     - 47.4 to 65.5
   * - 5a
     - 16
     - 12
     - 3
     - over 10 at all but hot_hi; cold_lo 99.7
     - hot_lo 98
     - 37.2 to 65.2, under 45 at cold_lo and cold_hi
   * - 5b
     - 16
     - 12
     - 3
     - cold_lo 98.8, cold_hi 87.4, ss 46.3
     - none
     - 42.1 to 59.0, under 45 at cold_lo and cold_hi
   * - 5c
     - 16
     - 12
     - 8
     - cold_lo 98.8, cold_hi 87.5, ss 46.9
     - tt 54, rc_low 74, hot_lo 50, hot_hi 52, ff 56
     - 35.0 to 57.2, under 45 at cold_lo and cold_hi
   * - 5d
     - 16
     - 12
     - 3
     - cold_lo 96.8, cold_hi 82.6
     - none
     - 44.3 to 57.9, under 45 at cold_hi

Row 4i differs in its runs: its follow_hold figures come from ``signoff sim signoff/nervequad.toml follow follow_hold openx step quiet offset --schematic``, stopped once the follow_hold runs had finished, and its loop figures from a separate ``signoff sim signoff/nervequad.toml loop step --schematic``.

With CC at 8 mim_unit the filtered loop holds the load at every corner (4a) but is slower than built at four of the five corners where the bandwidth row holds. Cutting CC to 3 to 6 mim_unit wins the bandwidth back, and then the A path alone rings with +60 mV at cold_hi, where M5 sources the load, and the cold_lo cycle returns. A slow filter (R_BF of 8 and 16 res_unit) keeps the margin over 45 deg at the hot and typical corners, but the body junctions of the 126 nfet_dt fingers of M6 and M8 draw their current through R_BF at 85 C, 1.46 mV across each res_unit at hot_lo in 4i, so M6's gate sits some 23 mV under B and the sink is lost (hot_lo 40.0 %). Plain nfets on BF carry no junction current through R_BF and keep the bandwidth and the margin (5b, 5d), but without the forward body bias M6 cannot sink the load at -40 C: the follow bench gives 98.8 % at cold_lo with 126 fingers, against 7.9 % as built. Neither attempt was taken into the design.

Attempt 6 took the B path's gain down at large currents instead: a source resistor under M6 and one under M8 (res_unit, one or two in parallel), so that the gain (I1 / I3) gm6 R falls towards (I1 / I3) R / Rs once M6 carries the load, with M6 and M8 at 63 to 126 fingers (``signoff sim signoff/nervequad.toml follow_hold loop follow --schematic`` on working trees of 542d1dd). The margin rises to 48.0 to 61.8 deg, but M6 no longer sinks the load: follow_hold is over 10 % at five to nine corners (72.1 to 90.0 % at cold_lo, 10.6 to 49.8 % at hot_lo), and x_loop_bandwidth falls to 25 to 92 kHz.

Attempt 7 moves the Miller resistor RC with the filter of attempt 4: M6 and M8 (nfet_dt) on BF, R_BF of 4 to 6 res_unit, C_BF of 12 or 16 mim_unit, RC of 3 to 8 res_unit and CC of 4 or 5 mim_unit, with ``signoff sim signoff/nervequad.toml follow_hold loop --schematic`` (7e to 7k with step besides) on working trees of 542d1dd. As built, from ``signoff sim signoff/nervequad.toml loop step --schematic`` on 542d1dd: x_loop_bandwidth 40 to 216 kHz, loop_margin 43.7 to 58.9 deg (54.3 at tt).

.. list-table::
   :header-rows: 1

   * - #
     - R_BF
     - C_BF
     - RC
     - CC
     - follow_hold over 10 % (%)
     - x_loop_bandwidth under 100 kHz where it holds as built (kHz)
     - loop_margin (deg)
   * - 7a
     - 4
     - 12
     - 3
     - 5
     - none
     - hot_lo 94, hot_hi 100
     - 31.1 to 49.3, under 45 at seven
   * - 7b
     - 4
     - 12
     - 4
     - 5
     - none
     - hot_lo 99
     - 32.6 to 50.8, under 45 at six
   * - 7c
     - 4
     - 12
     - 6
     - 4
     - none
     - none (tt 989, the response stays within 3 dB to near 1 MHz)
     - 34.2 to 52.0, under 45 at tt, rc_high, rc_low, ss, cold_lo, cold_hi
   * - 7d
     - 6
     - 12
     - 4
     - 5
     - none
     - hot_lo 80, hot_hi 86
     - 37.1 to 54.9, under 45 at cold_lo, cold_hi, ss
   * - 7e
     - 4
     - 12
     - 6
     - 5
     - none
     - none
     - 35.3 to 53.1, under 45 at six
   * - 7f
     - 4
     - 16
     - 5
     - 4
     - none
     - none
     - 32.9 to 50.6, under 45 at six
   * - 7g
     - 4
     - 12
     - 8
     - 4
     - none
     - none
     - 36.1 to 53.5, under 45 at six
   * - 7h
     - 6
     - 12
     - 4
     - 4
     - none
     - none (hot_lo 100, hot_hi 108)
     - 36.9 to 54.5, under 45 at cold_lo, cold_hi, ss; tt 46.2
   * - 7i
     - 6
     - 12
     - 5
     - 4
     - none
     - none
     - 37.7 to 55.3, under 45 at cold_lo, cold_hi, ss; tt 46.9
   * - 7j
     - 6
     - 16
     - 4
     - 4
     - cold_hi 11.7
     - hot_lo 98
     - 37.1 to 54.5, under 45 at cold_lo, cold_hi, ss
   * - 7k
     - 5
     - 12
     - 4
     - 4
     - none
     - none
     - 34.7 to 52.5, under 45 at six

A larger RC lets CC fall to 4 mim_unit without the ring at cold_hi, and every variant but 7j holds the follow load at all nine corners on the schematic. 7h and 7i also keep the bandwidth at the five corners where it holds as built and the margin over 45 deg at tt, hot_lo, hot_hi, ff, rc_high and rc_low, but with little to spare: 46.2 and 46.9 deg at tt against 54.3 as built, and 100 kHz at hot_lo in 7h, where extraction took 3 to 7 deg and some 7 kHz off the built design. 7h was sized, netlisted and laid out on a working tree (``make``, then ``signoff run signoff/nervequad.toml --only drc,lvs,pex``: DRC, LVS and extraction pass): the CCII grows to 79,758 um2 from 68,599, so the size step's biquad choice moves from R of 4 res_unit to 6, whose VO2 offset (43.3 mV at 3 sigma) is over the 30 mV that the band-pass bench's latch guard allows. Attempt 7 was not taken into the design as it stood. ``signoff sim signoff/nervequad.toml loop follow_hold step`` on the extracted cells of that working tree gave:

.. list-table::
   :header-rows: 1

   * - Row
     - 7h after extraction
     - Built after extraction (``signoff/pending`` before attempt 8)
   * - follow_hold
     - 10.2 % at cold_hi (+60 mV), 2.3 to 8.2 % at the other eight
     - over 10 % at eight corners, 8.39 % at cold_hi
   * - x_loop_bandwidth
     - 56 kHz at cold_lo, 66 at cold_hi; 102 to 723 kHz at the other seven
     - 37.8 to 95.5 kHz at four corners; 117 to 189 at tt, rc_low, hot_lo, hot_hi, ff
   * - loop_margin (stretch)
     - 44.9 deg at tt, 44.5 at rc_low, 42.6 at ss, 36.3 at cold_lo, 34.7 at cold_hi; 45.1 to 52.9 at rc_high, ff, hot_lo, hot_hi
     - met at tt, hot_lo, hot_hi, ff, rc_high (47.0 to 53.4)
   * - x_loop_overshoot (stretch)
     - 29.5 % at tt; 49 % at cold_lo, 54 % at cold_hi, 34 % at ss
     - 39.8 % at cold_hi, 37.4 % at cold_lo, 12.9 to 28.3 % elsewhere

7h gains the follow load at eight corners and the bandwidth at ss and rc_high, and loses the margin at tt, misses follow_hold by 0.2 points at cold_hi and moves the biquad's R choice; it keeps neither every row where it holds as built nor the offset limit of the sizing.

Attempt 8 takes 7i (R_BF 6, C_BF 12, RC 5, CC 4) through the sizer, the tiler and the whole sign-off, on a working tree of 6ed3d75. The sizer's targets gain filter_res_units and filter_cap_units, M6 and M8 take gate and body from BF behind RF, with CF from BF to VSS, and the sizer's loop model and the biquad's prediction solve BF as a node of their own. To keep the biquad's R at 4 res_unit, the tiler hangs every capacitor array from one top edge, each right of the one before, with six units a row instead of five: the CCII takes 70,758 um2 (68,599 as built, 79,758 for 7h with the tiling as built) and the bias block 213,600 um2 (280,160), and the size step's estimate for R of 4 res_unit is 148,500 um2. That choice carries 46 mim_unit of C against 41 as built, because the size step's f0 prediction with the new loop model is higher at a given C; the response below shows Vx/Vy 1.1 dB up at 10 kHz at tt. ``signoff run signoff/nervequad.toml`` on that tree passed DRC, LVS, extraction and the planted faults and gave the figures below; the design as built is the clean-clone CI run of 6ed3d75. The filter's start-up and band-pass runs use the biquad's schematic, with the CCII inside it on its schematic and the bias block extracted.

.. list-table::
   :header-rows: 1

   * - Row
     - Attempt 8 after extraction
     - As built after extraction
   * - follow_hold
     - 10.02 % at cold_hi (Vy at +60 mV, X rings 6.5 mV peak to peak); 3.1 to 8.1 % at the other eight
     - 8.39 % at cold_hi; 134 to 530 % at the other eight
   * - x_loop_bandwidth
     - 56.7 kHz at cold_lo, 67.7 at cold_hi; 114.7 to 781 kHz at the other seven
     - 37.8, 42.4, 87.1 (ss) and 95.5 kHz (rc_high); 116.6 to 189 kHz at the other five
   * - loop_margin (stretch)
     - 45.2 to 53.7 deg at tt, rc_high, rc_low, ff, hot_lo, hot_hi (45.6 at tt); 43.4 at ss, 37.2 at cold_lo, 35.6 at cold_hi
     - 47.0 to 53.4 deg at tt, rc_high, ff, hot_lo, hot_hi; 41.6 at rc_low, 42.8 at ss, 38.7 at cold_lo, 36.5 at cold_hi
   * - x_loop_overshoot (stretch)
     - 32.1 % at ss, 46.9 at cold_lo, 50.9 at cold_hi; 12.5 to 28.4 % elsewhere
     - 28.3 % at ss, 37.4 at cold_lo, 39.8 at cold_hi; 12.9 to 28.0 % elsewhere
   * - startup_settle (schematic filter)
     - 12.40 mV at hot_hi, 132.4 at ff (1 ms ramp, the latch), 144.7 at cold_lo, 316.5 at cold_hi; 0.17 to 4.5 mV at the other five
     - 9.14 mV at hot_hi, 10.22 at ff, 122.8 at cold_lo, 42.3 at cold_hi; 0.12 to 4.5 mV at the other five
   * - startup_recovery (schematic filter)
     - 12.42 mV at hot_hi, 7.90 at cold_lo, 3.36 at hot_lo; 131.9 to 276.7 mV at the other six
     - 9.16 mV at hot_hi; 121.6 to 366.4 mV at the other eight
   * - f0_bp (schematic filter)
     - 7.76 (rc_high) to 13.52 kHz (rc_low)
     - 8.14 (rc_high) to 14.61 kHz (rc_low)
   * - X - Y at Vy = 0 (follow_hold bench)
     - 7.13 mV at hot_hi, 1.90 at hot_lo
     - 4.69 mV at hot_hi, -0.82 at hot_lo

Attempt 8 holds the follow load at eight corners and misses it by 0.02 points at cold_hi, where M5 sources the load and the A path rings. It gains x_loop_bandwidth at ss and rc_high, loop_margin at rc_low and startup_recovery at cold_lo and hot_lo, and loses startup_settle and startup_recovery at hot_hi, x_loop_overshoot at ss, and the 1 ms ramp at ff, which now ends in the latch. At 85 C the body junctions of M6 and M8 draw their current through RF, so BF sits under B and M6 sinks less at a given B: X - Y at Vy = 0 rises by 2.4 mV at hot_hi and 2.7 mV at hot_lo, and VO1's final deviation at hot_hi by 3.3 mV (9.08 to 12.37 mV with the 0.1 ms ramp), past the 10 mV of startup_settle. A smaller RF takes that offset down with the margin (attempt 7). Attempt 8 was not taken into the design.

Three probes on the schematic followed, each on a working tree of 6ed3d75 with netlist/ccii.spice edited from 7i, the first with ``signoff sim signoff/nervequad.toml loop step follow_hold follow --schematic`` and the second with ``... follow_hold follow openx loop offset --schematic``, both stopped once the figures below had been written.

- Attempt 9 leaves the bodies of M6 and M8 on B and puts only their gates on BF, so that no body current crosses RF. With RF 6, CF 12, RC 5 and CC 4 (9a), follow_hold is over 10 % at seven corners (84.5 % at hot_lo to 240.8 % at rc_low) and met only at cold_lo (7.9 %) and cold_hi (5.4 %), and loop_margin falls to 30.5 to 43.5 deg. With RF 10, CF 12, RC 4 and CC 3 (9b) it is over 10 % at six of the eight corners run (38.9 % at hot_lo to 185.9 % at ff), while x_loop_bandwidth reaches 117.6 kHz at cold_lo and 144.5 at cold_hi. X still oscillates with the gate filtered, so the path through M6's body on B is enough to hold the B path over unity; the follow row's DC figures are 3.8 to 7.9 %, as built, since no current crosses RF.
- Attempt 10 trims the offset of 7i at Vy = 0 with more fingers in M10, which feeds A, than in M9 (4): with 6 and 7 fingers X - Y at Vy = 0 at tt falls to 1.10 and 0.16 mV (3.04 mV with 4), but follow_err rises to 7.9 to 19.4 % and 13.1 to 24.3 % against 3.8 to 7.9 %, because the unequal keep-alive currents make the offset follow the current of M1 and M2 as Vy moves.
- Attempt 11 takes the offset at 85 C back with a weaker output source instead: M5 and M7 at 23 and 25 fingers (29 as built) under 7i. ``signoff sim signoff/nervequad.toml startup --corner hot_hi --schematic``, stopped after the runs at hot_hi, gives VO1's final deviation with the 0.1 ms ramp of 10.94 and 11.43 mV, against 12.39 mV for 7i in a run of the same kind (9.08 mV as built, after extraction): six fingers less take 1.45 mV off, so the 10 mV of startup_settle would need M5 and M7 at about 20 fingers, which was not run.

The closed-loop response of 7i on the schematic, read from the loop bench's decks at tt and hot_lo with the magnitude of Vx/Vy printed four times a decade, explains the loop rows of the family. Vx/Vy rises to +1.9 dB near 18 kHz at tt, where M6 leaves the loop behind the filter's corner of about 19 kHz (RF 760 kohm, CF and the gates of M6 and M8 11.2 pF, the sizer's typical values), and then lies on a shelf, 1.45 to 2.38 dB down from 100 to 320 kHz at tt and 2.84 to 3.88 dB down from 100 to 560 kHz at hot_lo, because above the corner RF loads B: 1.32 uS against gm3 of 3.96 uS at 27 C and 6.32 uS at 85 C (the sizer's small-signal values). The loop bench reads the margin from the first peak and the bandwidth where the shelf first crosses -3 dB, so x_loop_bandwidth at hot_lo reads 106 kHz on the schematic and jumps to near 1 MHz at corners where the shelf stays above -3 dB.

Attempt 12 splits the filter: the gates of M6 and M8 on BF behind RF with CF to VSS, as in attempts 7 and 8, and their bodies on a node BB of their own behind RB res_unit from B, with CB mim_unit from BB to VSS. The gates draw no current, so RF carries none and may be large; the bodies' junction current at 85 C crosses RB alone, and a drop on the body moves M6's current by only the body's share of its transconductance. The figures are from ``signoff sim signoff/nervequad.toml follow_hold loop step --schematic`` (12a to 12h) and ``... loop step --schematic`` (12i to 12k) on working trees of 8136576 with netlist/ccii.spice edited, VAG from the bias block on its schematic; the runs of 12f, 12g, 12i and 12j were stopped once the figures below had been written, and the loop bench printed no figure at rc_low in 12a and 12b. As built, on the same kind of runs (attempt 7): x_loop_bandwidth 40 to 216 kHz, loop_margin 43.7 to 58.9 deg, x_loop_overshoot 5.7 to 28.8 %.

.. list-table::
   :header-rows: 1

   * - #
     - RF
     - CF
     - RC
     - CC
     - RB
     - CB
     - follow_hold, worst (%)
     - x_loop_bandwidth under 100 kHz (kHz)
     - loop_margin under 45 deg (deg)
     - x_loop_overshoot over 30 % (%)
   * - 12a
     - 6
     - 12
     - 5
     - 4
     - 2
     - 0
     - 7.93 at cold_lo
     - cold_lo 83
     - cold_hi 35.8, cold_lo 37.5, ss 42.6
     - cold_hi 50.6, cold_lo 46.3, ss 34.2
   * - 12b
     - 6
     - 12
     - 5
     - 4
     - 2
     - 4
     - 8.70 at cold_lo
     - cold_hi 97, cold_lo 79
     - six corners, 30.9 to 44.4
     - six corners, 31.3 to 65.7
   * - 12c
     - 6
     - 12
     - 5
     - 4
     - 4
     - 0
     - 7.93 at cold_lo
     - cold_hi 94, cold_lo 77
     - cold_hi 35.3, cold_lo 37.0, ss 41.9, rc_low 43.7, tt 44.8
     - cold_hi 51.8, cold_lo 47.4, ss 36.1, rc_low 32.2
   * - 12d
     - 6
     - 12
     - 5
     - 4
     - 1
     - 0
     - 7.93 at cold_lo
     - cold_lo 86
     - cold_hi 36.1, cold_lo 37.7, ss 43.0
     - cold_hi 49.9, cold_lo 45.7, ss 32.8
   * - 12e
     - 10
     - 12
     - 5
     - 4
     - 1
     - 0
     - 7.93 at cold_lo
     - cold_lo 87
     - cold_hi 42.0, cold_lo 43.5
     - cold_hi 36.9, cold_lo 33.9
   * - 12f
     - 16
     - 12
     - 4
     - 3
     - 1
     - 0
     - 14.08 at cold_lo (Vy at -60 mV)
     - none
     - cold_hi 45.0 (44.98)
     - not run
   * - 12g
     - 6
     - 12
     - 6
     - 4
     - 1
     - 0
     - 7.93 at cold_lo
     - cold_lo 99
     - seven corners, 37.2 to 44.0
     - not run
   * - 12h
     - 10
     - 12
     - 4
     - 3
     - 1
     - 0
     - 7.98 at cold_lo
     - none
     - cold_hi 40.3, cold_lo 42.1, rc_low 44.8, ss 44.9
     - cold_hi 44.9, cold_lo 40.2, ss 33.0, rc_low 30.9
   * - 12i
     - 10
     - 12
     - 5
     - 3
     - 1
     - 0
     - not run
     - none
     - cold_hi 41.3, cold_lo 43.0, rc_low 43.9, ff 44.4
     - cold_hi 41.2, cold_lo 37.1 (rc_low not run)
   * - 12j
     - 12
     - 12
     - 5
     - 4
     - 1
     - 0
     - not run
     - cold_lo 87
     - cold_hi 44.0, ff 45.0 (44.96)
     - cold_hi 32.8, cold_lo 30.0 (rc_low not run)
   * - 12k
     - 10
     - 12
     - 4
     - 4
     - 1
     - 0
     - not run
     - cold_hi 99.7, cold_lo 82
     - cold_hi 41.0, cold_lo 42.6
     - cold_hi 40.1, cold_lo 36.6

Every variant whose follow_hold runs were made holds the follow load at all nine corners but 12f, where RF of 16 res_unit is too slow for the sink at cold_lo. X - Y at Vy = 0 at hot_hi on the follow_hold bench is 5.08 mV with RB of 1 res_unit, 5.41 mV with 2 and 5.94 mV with 4, against 4.69 mV as built and 7.13 mV for 7i, the filter of attempt 8 with the bodies on BF. A capacitor on BB (12b) only adds phase lag. With RB at one unit, RF is a free lever. RF of 10 units with RC of 4 and CC of 4 (12k) takes the margin over 47 deg at the seven corners other than cold_lo and cold_hi; RC of 5 costs the margin at ff (12e 45.1, 12i 44.4, 12j 44.96 deg), and CC of 3 the overshoot at ss and rc_low (12h). 12k keeps the margin and the bandwidth at every corner where they hold as built on the schematic, and the overshoot at the seven corners other than cold_lo and cold_hi, where as built it stays under 30 % as well.

12k was sized, netlisted and laid out on a working tree (``make``: the biquad's choice stays at R of 4 res_unit, with 43 mim_unit of C), and ``signoff run signoff/nervequad.toml`` on it, stopped once the rows below had been written (DRC, LVS and extraction pass; step, quiet, the VAG benches and the faults had not finished), gave after extraction: follow_hold met at eight corners (4.31 to 8.03 %) and 11.24 % at cold_hi, where X rings with Vy at +60 mV; x_loop_bandwidth 76.9 kHz at cold_lo and 92.6 at cold_hi, 299 to 604 kHz at the other seven; loop_margin 37.8 deg at cold_hi, 39.4 at cold_lo, 44.5 at ss, 45.0 at rc_low and 47.7 to 53.2 at the other five; startup_settle 7.88 mV and startup_recovery 7.78 mV at cold_lo, but at hot_hi 149.6 and 133.2 mV: in mode v with the 1 ms ramp, and in the recovery run, VO1 cycles between about -35 and +104 mV. The other modes at hot_hi settle within 9.76 to 9.81 mV.

Four probes on the schematic followed, each with ``signoff sim signoff/nervequad.toml follow_hold --corner cold_hi --schematic``, ``... startup --corner hot_hi --schematic`` (stopped after the run at hot_hi and the run at 85 C and 0.4 V) and ``... loop --schematic``, on working trees of 8136576 with netlist/ccii.spice edited and the biquad's netlist of 12k.

.. list-table::
   :header-rows: 1

   * - #
     - RF
     - CF
     - follow_hold at cold_hi, Vy at +60 mV (%)
     - startup at hot_hi, mode v, 1 ms ramp (mV)
     - startup_recovery at hot_hi (mV)
     - loop_margin at tt, ss, rc_low, ff, rc_high (deg)
   * - 12k
     - 10
     - 12
     - 7.39 (ring 4.5 mV)
     - 149.6
     - 134.0
     - 50.0, 47.4, 49.4, 53.2, 50.3
   * - 12l
     - 10
     - 6
     - 2.46 (ring 1.0 mV)
     - 9.81
     - 9.83
     - 48.9, 45.7, 47.7, 52.6, 49.5
   * - 12m
     - 6
     - 12
     - 5.49 (ring 3.6 mV)
     - 152.5
     - 137.0
     - 44.8, 41.8, 43.8, 48.4, 45.3
   * - 12n
     - 8
     - 8
     - 3.17 (ring 1.6 mV)
     - 9.81
     - 9.87
     - 47.2, 44.1, 46.1, 50.9, 47.8

All four have RC of 4, CC of 4 and RB of 1 unit. The schematic shows both faults of 12k after extraction, the ring at cold_hi and the cycle of mode v at hot_hi. A smaller CF quiets the ring, and the cycle comes and goes with the filter (12m, with about the corner of 12n, cycles as well), so it was checked at every step. 12l holds all three and keeps the margin where it holds as built; with ``signoff sim signoff/nervequad.toml follow_hold step --schematic`` it holds the follow load at all nine corners (at most 7.93 %, at cold_lo) and overshoots 12.1 to 27.5 % outside cold_lo and cold_hi (37.5 and 40.8 %). 12l was sized (``make``: R of 4 res_unit, C of 44 mim_unit), laid out and taken through ``signoff run signoff/nervequad.toml`` on a working tree, stopped once the rows below had been written (DRC, LVS and extraction pass; quiet, the VAG benches, bandpass_vag and the faults, and the step and start-up runs at rc_low, had not finished). After extraction: follow_hold met at all nine corners, 4.00 to 7.93 %; x_loop_bandwidth 77.2 kHz at cold_lo and 92.2 at cold_hi, 289 to 586 kHz at the other seven; loop_margin 35.1 deg at cold_hi, 36.8 at cold_lo, 41.9 at ss, 42.8 at rc_low and 45.6 to 51.4 at the other five; x_loop_overshoot 37.5 % at ss, 48.2 at cold_lo, 52.7 at cold_hi and 16.1 to 28.8 % at tt, ff, hot_lo, hot_hi and rc_high; startup_settle 1.73 mV at cold_hi, 7.78 at cold_lo, 9.81 at hot_hi and 132.4 at ff, where the 1 ms ramp ends in the latch; startup_recovery 9.83 mV at hot_hi. Extraction adds some 8 to 10 points of overshoot (20.6 to 28.8 % at tt, 27.5 to 37.5 % at ss), so 12l loses x_loop_overshoot at ss, which holds as built (27.9 %).

Three more CC and RC settings were laid out from the sizing result of 12l with the compensation units edited (``tclsh sizer/nq.tcl netlist`` and ``layout`` on copies of that working tree) and run after extraction with ``signoff sim signoff/nervequad.toml step loop`` and ``... startup --corner hot_hi``, stopped once the figures below had been written (the step runs at ff, rc_high and rc_low had not finished).

.. list-table::
   :header-rows: 1

   * - #
     - RC
     - CC
     - x_loop_overshoot at ss, tt (%)
     - loop_margin at tt, ss, rc_low, ff, rc_high (deg)
     - x_loop_bandwidth at cold_lo, cold_hi (kHz)
     - startup at hot_hi, mode v, 1 ms ramp (mV)
   * - 12l
     - 4
     - 4
     - 37.5, 28.8
     - 45.6, 41.9, 42.8, 50.0, 46.8
     - 77.2, 92.2
     - 9.81
   * - 12o
     - 4
     - 6
     - 27.7, 21.8
     - 47.9, 44.9, 47.0, 51.4, 48.3
     - 53.3, 64.1
     - 9.80
   * - 12p
     - 4
     - 8
     - 24.4, 19.5
     - 48.9, 46.2, 48.4, 52.1, 49.1
     - 40.5, 48.1
     - not run
   * - 12q
     - 3
     - 6
     - 33.5, 26.6
     - 46.1, 42.8, 44.9, 50.0, 46.7
     - 52.5, 60.8
     - 9.80

12o brings the overshoot at ss back under 30 % and keeps the cold bandwidth above the 37.8 and 42.4 kHz of the design as built. With six units a row its two arrays side by side take the CCII to 75,101 um2 in the tiler's plan, and the size step's area sum for R of 4 res_unit with 44 mim_unit of C to 151,037 um2, over the 150,000 of the area row; so the tiler keeps five units a row, which puts CC and CF in two rows each and the CCII at 67,656 um2. At five units a row 12p, with CC in two rows as well, fits the same area; it lifts the margin at ss over 45 deg but takes x_loop_bandwidth, a row of the specification, to 40.5 and 48.1 kHz at the cold corners, so 12o was taken into the design: ``make`` (R of 4 res_unit and C of 44 mim_unit, the CCII at 67,656 um2 and the bias block at 220,497 um2 in the tiler's plan), then ``signoff run signoff/nervequad.toml`` on the commit that carries this record. The design before attempt 12 is the clean-clone CI run of 22e6f85. Rows of the filter hold the biquad's schematic, with the CCII inside it on its schematic and the bias block extracted.

.. list-table::
   :header-rows: 1

   * - Row
     - 12o after extraction
     - Before attempt 12, after extraction
   * - follow_hold
     - 4.31 to 7.93 %, met at all nine
     - 8.39 % at cold_hi; 134 to 530 % at the other eight
   * - x_loop_bandwidth
     - 53.3 kHz at cold_lo, 64.1 at cold_hi; 287 to 595 kHz at the other seven
     - 37.8, 42.4, 87.1 (ss) and 95.5 kHz (rc_high); 116.6 to 189 kHz at the other five
   * - loop_margin (stretch)
     - 47.1 to 52.5 deg at tt, rc_high, rc_low, ff, hot_lo, hot_hi (47.9 at tt); 44.9 at ss, 38.4 at cold_lo, 37.0 at cold_hi
     - 47.0 to 53.4 deg at tt, rc_high, ff, hot_lo, hot_hi; 41.6 at rc_low, 42.8 at ss, 38.7 at cold_lo, 36.5 at cold_hi
   * - x_loop_overshoot (stretch)
     - 41.6 % at cold_lo, 44.4 at cold_hi; 14.0 to 27.7 % elsewhere
     - 37.4 % at cold_lo, 39.8 at cold_hi; 12.9 to 28.3 % elsewhere
   * - startup_settle (schematic filter)
     - 9.81 mV at hot_hi; 100.8 at cold_lo, 104.2 at cold_hi (mode v), 132.4 at ff (1 ms ramp, the latch); 0.13 to 4.46 mV at the other five
     - 9.14 mV at hot_hi; 122.8 at cold_lo, 42.3 at cold_hi, 10.22 at ff; 0.12 to 4.5 mV at the other five
   * - startup_recovery (schematic filter)
     - 9.83 mV at hot_hi; 121.6 to 319.8 mV at the other eight
     - 9.16 mV at hot_hi; 121.6 to 366.4 mV at the other eight
   * - X - Y at Vy = 0 (follow_hold bench)
     - 5.08 mV at hot_hi, -0.42 at hot_lo
     - 4.69 mV at hot_hi, -0.82 at hot_lo

12o holds the follow load at every corner, gains x_loop_bandwidth at ss and rc_high and loop_margin at rc_low, and keeps every loop and start-up row at each corner where it held. At ff the start-up row, unmet before at 10.22 mV, now ends in the latch with the 1 ms ramp, and at cold_hi mode v settles 104.2 mV off against 42.3 mV; both corners stand unmet in ``signoff/pending`` as before. The margin at hot_hi that startup_settle keeps is 0.19 mV.

4 Open points
=============

The row is met. The X loop stays slow and underdamped at -40 C: x_loop_bandwidth 53.3 and 64.1 kHz at cold_lo and cold_hi (at least 100), and the stretch rows loop_margin and x_loop_overshoot miss there (``signoff/pending``). More CC damps the cold corners further and costs bandwidth there (12p); RF and CF move the cycle of mode v at hot_hi (12k, 12m), which no small-signal figure shows, so every change of them needs the start-up bench at hot_hi. With CC of 6 units the filter at ff ends latched at VDD after supply ramps of 0.3 ms and longer; 16 units start it there and take x_loop_bandwidth under 100 kHz at hot_lo and hot_hi ("nervequad sizer: biquad power-up", section 8). The loop model of the sizer drives M6 from BF and leaves out RB and the bodies' node.
