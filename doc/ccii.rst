=====================================
nervequad sizer: CCII sizing record
=====================================

1 Design
========

The current conveyor is the eight-transistor DTMOS CCII+ of "Realization of Universal Biquad Using Ultra Low Power DT-MOS Based CCII" (section III), with X fed back to M1 and Y driving M2, and two keep-alive devices, M9 and M10. ``tclsh sizer/nq.tcl size`` sizes it from the targets of the default design and the gm/ID tables and writes ``build/size/ccii.tcl``. The netlist and layout steps read only that file. The compensation from A to X is a MiM capacitor in series with an xhigh_po resistor, because a capacitor alone leaves the X loop unstable with the filter's R1 and C1 on X. M6 and M8 take their gates from BF, behind RF from B with CF from BF to VSS, and their bodies from BB, behind RB from B. The path from X through M1, B and M6 back to X is positive feedback, and with the gates on B it oscillates once M6 sinks the follow row's load ("nervequad sizer: X loop with the follow load held"). RF and CF take M6 and M8 out of the loop above its crossover. At DC BF and BB sit at B: the gates draw no current, and the bodies' junction current at 85 C crosses RB alone, one res_unit, so M6 still copies M3.

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - VDD, VSS
     - supply, 0.4 to 0.6 V; VSS is the substrate
   * - Y
     - high-impedance input, DTMOS gate and well of M2
   * - X
     - follows Y; M5 sources and M6 sinks
   * - Z
     - copies the X current through M7 and M8
   * - VAG
     - analog ground from the bias block; gate and well of M9 and M10

M3 and M4 are nfets with body tied to gate, and M6 and M8 nfets with the body on BB (the nfet_db unit, whose leaf nfet_dnw_b_unit brings its p-well tap out on a stripe of its own), each device in a deep n-well of its own whose ring is tied to VDD. M9 and M10 feed a current of about a tenth of M1's from VDD into B and A, so that with X unloaded the CCII has one operating point and a supply ramp reaches it (design review, finding R10).

2 Sizing rules
==============

The sizer works at the cold corner (tt, 0.4 V, -40 C), where the headroom binds, in the order below. Densities are read from the tables at VDS = 0.2 V and the L of each unit.

.. list-table::
   :header-rows: 1

   * - Step
     - Rule
   * - Replica
     - VSG of VDD - 122 mV at the stand-in current of -40 C, in whole fingers of the input unit
   * - Input pair M1, M2
     - three times the replica, at the replica's density
   * - Keep-alive M9, M10
     - 0.11 of M1, at the same density, gate at VAG
   * - Mirror M3, M4
     - VGS of 0.266 V at the current of M1 and M9, so that M1 keeps its VSD
   * - Sink M6, M8
     - quiescent current of 1.95 times n UT / (e Rload) at that VB
   * - Source M5, M7
     - VSG of 0.183 V at the quiescent current of M6, at tt
   * - Compensation
     - RC 4 res_unit and CC 6 mim_unit from A to X; RF 10 res_unit and CF 6 mim_unit on the gates of M6 and M8, RB 1 res_unit on their bodies, from the probes of attempt 12 of "nervequad sizer: X loop with the follow load held"
   * - Loop
     - follow, open-X, step and loop benches on the schematic at tt, cold_lo, hot_lo and hot_hi, with cold_lo in the follow test; at most two iterations

A second iteration grows M6 and M8 by 1.3 when the follow row misses on its low side, grows M5 and M7 when it misses on its high side, cuts M6 back when Rx turns negative, raises CC when the step rows miss, and doubles the keep-alive devices when an open-X row misses. The default design meets every exit test in the first iteration.

3 Sizing result
===============

The run of ``make size`` on the commit that carries this record gave the devices below.

.. list-table::
   :header-rows: 1

   * - Device
     - Unit (W by L, um)
     - Fingers
   * - Replica (stand-in)
     - 4 by 2, DTMOS pfet
     - 12
   * - M1, M2
     - 4 by 2, DTMOS pfet
     - 36 each
   * - M3, M4
     - 8 by 0.5, nfet, body at gate
     - 21 each
   * - M5, M7
     - 8 by 1, DTMOS pfet
     - 29 each
   * - M6, M8
     - 8 by 0.5, nfet, body on BB
     - 63 each
   * - M9, M10
     - 4 by 2, DTMOS pfet
     - 4 each
   * - RC
     - res_unit
     - 4
   * - CC
     - mim_unit
     - 6
   * - RF
     - res_unit
     - 10
   * - CF
     - mim_unit
     - 6
   * - RB
     - res_unit
     - 1

The sizer's predictions for the loop's corners are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Iq (uA)
     - Rx (kohm)
     - gz (nS)
     - Margin (deg)
   * - tt
     - 0.952
     - 3.96
     - 542
     - 50.1
   * - cold_lo
     - 0.453
     - 6.38
     - 291
     - 42.3
   * - hot_lo, hot_hi
     - 1.811
     - 2.68
     - 964
     - 46.2

The loop model drives M6 from BF, a node of its own with RF to B and CF with the gates of M6 and M8 to VSS; it leaves out RB and the bodies' own node.

The predicted mismatch sigma of the M5/M7 copy is 2.9 % and of M6/M8 1.6 % at tt, against a target of 1.5 %. The predicted input offset sigma is 1.4 mV.

4 Results after extraction
==========================

``signoff run signoff/nervequad.toml`` on the layout of the commit that carries this record gave the figures below, on the extracted netlists of the CCII and of the bias block, which gives every bench its VAG. The follow error is that of the follow bench: the largest |dVx - dVy| / |dVy| at Vy of +-20, +-40 and +-60 mV, with dVx and dVy counted from the point Vy = 0, so the offset, which has its own row, is left out. The follow bench gives Rx twice, once from a current injected into X at the loaded operating point and once from the loaded and open gains, and the two agree within 25 % at every corner. The bandwidth and margin are those of the loop bench, the overshoot (in % of the 5 mV step) and step error those of the step bench, and the ramp that of the open-X bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Follow error (%)
     - Iq (uA)
     - Rx, injected (kohm)
     - Rx, loaded against open (kohm)
     - Open-X gain
     - Ramp X - Y (mV)
     - Step error (mV)
     - Overshoot (%)
     - Bandwidth (kHz)
     - Margin (deg)
   * - tt
     - 5.26
     - 1.159
     - 3.29
     - 3.57
     - 1.067
     - 3.1
     - 0.341
     - 21.7
     - 439
     - 47.9
   * - cold_lo
     - 7.93
     - 0.358
     - 11.7
     - 9.90
     - 1.080
     - -6.6
     - 0.389
     - 41.6
     - 53.3
     - 38.4
   * - cold_hi
     - 3.84
     - 0.544
     - 4.69
     - 4.89
     - 1.052
     - 1.5
     - 0.267
     - 44.4
     - 64.1
     - 37.0
   * - hot_lo
     - 5.41
     - 1.276
     - 8.33
     - 8.20
     - 1.089
     - -0.6
     - 0.458
     - 14.0
     - 388
     - 52.5
   * - hot_hi
     - 4.31
     - 1.434
     - 6.26
     - 7.43
     - 1.088
     - 5.3
     - 0.461
     - 14.6
     - 424
     - 52.0
   * - ss
     - 4.92
     - 0.943
     - 3.62
     - 3.63
     - 1.057
     - 0.1
     - 0.288
     - 27.7
     - 287
     - 44.9
   * - ff
     - 6.10
     - 1.431
     - 3.84
     - 4.64
     - 1.088
     - 6.7
     - 0.455
     - 15.7
     - 595
     - 51.4
   * - rc_high
     - 5.09
     - 1.030
     - 3.68
     - 4.02
     - 1.068
     - 3.4
     - 0.345
     - 20.9
     - 376
     - 48.4
   * - rc_low
     - 5.43
     - 1.335
     - 2.89
     - 3.10
     - 1.066
     - 2.8
     - 0.337
     - 23.4
     - 522
     - 47.1

The operating points that the CCII's benches solve from scratch converge through ngspice's dynamic gmin stepping in this sign-off; none falls back to source stepping. No run of the sizing loop falls back to source stepping. The earlier fallbacks came from the first point of the follow sweep at Vy = -60 mV, which was solved from scratch. The follow sweeps now run outward from Vy = 0, each point from the last. The open-X bench finds exactly one DC solution at every corner, and the quiet bench shows no deviation of X after its kick at every corner and at tt, ss and ff at 0.6 V. Over 30 mismatch samples at tt the offset Vx - Vy has its mean minus 3 sigma at +0.57 mV and its mean plus 3 sigma at +5.89 mV, so the stretch row of plus or minus 5 mV is missed at its high end. The CCII occupies 67,656 um2 in a bounding box of about 218 by 310 um, with RC and RF under the channel left of the n row and the arrays of CC and CF side by side under the device rows.

5 Planted faults
================

Each fault below is a patch in ``tests/faults/`` that the sign-off applies to a copy of the project before it rebuilds and checks the copy. The table gives what each patch opens and the check that must fail. All six were caught in the fault group of ``signoff run signoff/nervequad.toml`` by the CI run of the commit that carries this record.

.. list-table::
   :header-rows: 1

   * - Fault
     - What the patch does
     - Caught by
   * - m2_well_untied
     - M2 is tiled from copies of dtmos_unit and dummy_p without the contact from the n-tap to the gate stripe, so the n-wells of its four columns float
     - LVS of ccii (four floating wells of 11 pfets each, port Y short of one body)
   * - body_gate_tie_opened
     - dtmos_unit loses the contact from its n-tap to the gate stripe
     - LVS of dtmos_unit only
   * - nfet_body_tie_opened
     - the p-tap of nfet_dnw_unit loses its contact to the gate stripe, so every isolated p-well of M3 and M4 floats
     - LVS of ccii
   * - nfet_body_pin_opened
     - the p-tap of nfet_dnw_b_unit loses its contact to the B stripe, so every isolated p-well of M6 and M8 floats off BB
     - LVS of ccii
   * - mim_unit_shrunk
     - the MiM plate of mim_unit is cut from 20 um to 18 um wide, 10 % below the schematic
     - LVS of ccii
   * - x_feedback_undersized
     - M6 of the sizing result falls from 63 to 4 fingers
     - follow_err (99.8 % at cold_lo)

The leaf fault body_gate_tie_opened leaves the CCII clean. Every DTMOS column ends in a dummy_p at each end, whose tap ties the same n-well to the same gate net, so the open tap of one finger changes no net of the block. With that patch applied by hand, the LVS of ccii matched (324 devices and 6 ports) and only the leaf's own LVS failed, with its well as a net of its own. The fault is kept because it is the only check of the leaf's own tie. m2_well_untied removes every tie of one device, fingers and dummies together, and the block's LVS sees it.

6 Open points
=============

The bandwidth row misses at cold_lo and cold_hi, with 53.3 and 64.1 kHz against 100 kHz ("nervequad sizer: X loop bandwidth"). The stretch row loop_margin misses at the cold corners and at ss (44.9 deg), and x_loop_overshoot at the cold corners, where the loop is slowest. The copy mismatch of M5 to M8 and the offset need more area in those devices. The crossings outside the specification's corners miss the follow row ("nervequad sizer: headroom of the follow row", section 6). All of these stand in ``signoff/pending``.
