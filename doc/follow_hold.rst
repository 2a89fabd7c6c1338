=================================================
nervequad sizer: X loop with the follow load held
=================================================

1 Row
=====

Row follow_hold runs the follow row's circuit in time (benches/follow_hold.sp): Y held at -60, -45 and +60 mV against VAG, X loaded by 100 kohm, and the worst instantaneous error of X from 200 to 320 us with the offset at Vy = 0 removed, at most 10 %. After extraction, with VAG from the bias block, X oscillates at eight of the nine corners, 135.0 to 525.9 % (``signoff/pending``), and holds only at cold_hi (8.39 %). The row is unmet.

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

Each attempt moves one lever by a large step. The figures are from ``signoff sim signoff/nervequad.toml follow_hold loop step --schematic`` (attempts 2 and 3 with follow, openx, quiet and offset besides) on a working tree of e7d0b1c with netlist/ccii.spice edited as listed, VAG from the bias block on its schematic. The built design on the same runs (``signoff sim ... follow_hold loop step --schematic`` on e7d0b1c) is in the first row.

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

Attempt 1 quiets the eight corners of the fast oscillation, and attempt 2 the cold cycle as well, but a capacitor on B slows the A path as much as the B path, and both lose the loop rows where they hold now. Attempt 3 slows M6 and M8 alone, which keeps the A path's margin, but M6 then no longer adds to the loop's gain near crossover, and the bandwidth falls at every corner. Probe decks of the follow_hold circuit on the schematic, not kept, moved two more levers: M9 and M10 at 16 fingers each (I3 / I1 from 1.11 to 1.44) hold all nine corners with 5 pF on B, but raise the filter's current at ff, 0.6 V, 85 C from 4.30 to 5.15 uA and the filter's X - Y offset at cold_lo from -6.6 to -9.2 mV; with M6 and M8 at 48 fingers beside them, to keep the output current, cold_lo loses the load (65.1 %). No mend is built, and the row stays in ``signoff/pending``.

4 Open points
=============

A mend needs the B path's gain, (I1 / I3) gm6 R, under unity where the A path has fallen off, at the corners where M6 sinks the follow load, with the A path as fast as built. A smaller I1 / I3 costs current in M9 and M10, moves the offset and, with M6 and M8 cut back to hold the current, loses the sink at cold_lo; a slower M6 costs bandwidth. None of the levers of the eight transistors and their compensation tried here holds the loop rows.
