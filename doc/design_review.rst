==================================
nervequad sizer: design review
==================================

1 Findings of the first review
==============================

The plan was reviewed once before design work began. Eight faults were found. Each row below names the failing case, the fix that the design carries and the test or run that covers it. A row whose test comes with a later part of the design says so.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The first CCII loop was positive feedback. At tt and 0.5 V, X latched at 467 mV for every Vy.
     - high
     - X drives M1 (diode side B) and Y drives M2 (node A). Rx = 1 / (gm5 A1 - (W6/W3) gm1).
     - ``follow`` bench at all nine corners (row follow_err). ``step`` bench, a 5 mV step on Y (row x_loop_settles). Test bench-3.1 holds the bench's Rx to the hand calculation within 30 %.
   * - R2
     - The X loop is unstable with the biquad's own X load, R1 and C1 in series with no DC path.
     - high
     - Compensation from A to X. Miller capacitance alone does not stabilise the loop (section 2, case 2), so the CCII carries a MiM capacitor with a series xhigh_po resistor.
     - ``step`` bench with 1.6 Mohm and 10 pF on X at every corner (row x_loop_settles, stretch row x_loop_overshoot), and ``loop`` bench for the phase margin with the same load (stretch row loop_margin, 45.8 to 58.0 deg after extraction at eight corners). The sizer predicts the margin from a nodal model and test size-1.3 holds it to the loop bench at tt. The startup bench comes with the biquad and stands open in ``signoff/pending``.
   * - R3
     - At 0.4 V no reference law opens the headroom window at both -40 and 85 C within 5 uA.
     - high
     - The bias law is derived from the windows. The row that gives way stays unmet with the analysis and three recorded attempts.
     - The ``follow`` bench runs at every corner and misses at cold_lo only. ``tclsh studies/feasibility/feasibility.tcl`` writes the feasibility map, and "nervequad sizer: headroom of the follow row" records the analysis and three attempts (a steeper law, the nfet with gate and body tied, a lower density). The sizing loop leaves cold_lo out of its follow test, and the row stays open in ``signoff/pending``.
   * - R4
     - The VAG replica is too weak for the follow load and for its 2 % rule.
     - high
     - The follow load and the Y source return to a stiff bench source set to VAG's value at Vy = 0.
     - ``follow`` bench, built. The bias bench and the VAG output-resistance check come with the bias block (``open:bias``).
   * - R5
     - The well check could not see a merge of two DTMOS devices on one gate net.
     - medium
     - The check works per device.
     - Comes with the well check and its planted fault (``own:well_check``, ``open:faults``). The tiler already gives every DTMOS column its own n-well.
   * - R6
     - The Z output conductance and the Z copy mismatch at VO2 scale with Iq R2.
     - medium
     - Output-stage current and R2 chosen together, long L on M5 to M8, copies sized for a mismatch sigma of 1.5 % or less.
     - Comes with the biquad (``open:biquad``): band-pass f0 over 20 mismatch samples, notch rows, q_predicted.
   * - R7
     - The table tests expected values that the kit does not give.
     - medium
     - Body connections are told apart by ID/W at equal VGS, gm/ID is held to a direct operating point.
     - ``tests/gmid.test``: one point of each device kind and body connection against a direct ngspice operating point within 1 % (gmid-2.1), DTMOS and rail told apart by ID/W at equal VGS (gmid-3.1), and DTMOS gm/ID above the rail device's at 10 nA/um and below 1/UT at -40, 27 and 85 C (gmid-3.2).
   * - R8
     - The sizer loop runs to its cap while a row is out of reach.
     - medium
     - Iteration cap of 2, out-of-reach rows left out of the exit test, table sweeps batched.
     - Table sweeps are batched, one ngspice process for each of the five process corners, which sweeps the three temperatures in turn; the table step prints its CPU time against one bare model load. The sizing loop stops after two iterations (test size-3.3 refuses three) and leaves corners listed as out of reach out of its exit test (test size-5.2). The fault of an undersized M6 patches the written sizing result, and its build remakes only the netlist and layout. CI time is printed by ``.ci/run``.

2 Cases of the second review
============================

A second reading of the plan gave five cases. Each was run on the shortest simulation that shows it where the block exists. The table below gives the state of each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 20 40

   * - Case
     - Claim
     - State
     - Record
   * - 1
     - The latched state near VSS stays in the filter, and no row tests recovery from it after an input is held at a rail.
     - not built yet
     - The biquad does not exist. The startup bench must step V1 and V3 to each rail after settling and include the final deviation from VAG in settle_mv. Listed as ``open:startup_recovery``.
   * - 2
     - A capacitor from A to X alone cannot stabilise the X loop.
     - held, fixed
     - With the hand sizing at tt, 0.5 V, R1 = 1.6 Mohm and C1 = 10 pF on X, a 5 mV step on Y oscillates rail to rail for Cc = 1 pF and 4 pF with no series resistor. With 0.5 to 2 Mohm in series the loop settles, and at 3 Mohm it oscillates again. Wiring capacitance on A and X lowers the margin after extraction, and the series resistor is the stronger lever, so the CCII carries 3 xhigh_po units (about 0.38 Mohm) in series with 20 MiM units (about 16 pF). After extraction the ``loop`` bench gives 45.8 to 58.0 deg and the ``step`` bench an overshoot of 6.5 to 24.0 % at the eight corners where the follower works, with no lasting ring.
   * - 3
     - M6 cannot sink the 100 kohm load at a budget of 30 nA, and the current it needs breaks the biquad's budget.
     - held for the CCII, biquad not built yet
     - With M6 and M8 cut to a 30 nA quiescent current, the follow error at tt reaches 1800 %. The sizer now budgets M6 from the load (218 nA at rest) and meets the follow row at eight corners. The Iq R2 and Z copy-mismatch part waits for the biquad and is listed as ``open:r2_budget``; the predicted Z output conductance is 184 nS at tt.
   * - 4
     - The startup row passes when the bias reference never starts.
     - held for the bias block, biquad not built yet
     - The bias_startup bench ramps VDD from 0 in 100 us and compares the supply current and VAG at 3 ms with the running point, with 2 pF and with the heavy VAG load. Rows bias_startup_idd and bias_startup_vag hold both within 5 % at every corner, and bias_startup_cold runs the bench at ss, 0.4 V and -40 C ("nervequad sizer: bias block datasheet", section 8). The biquad's startup bench must still hold the same figures for the filter, listed as ``open:startup_bias_check``.
   * - 5
     - The supply-current row at 85 C omits the resistor's temperature coefficient.
     - held, fixed
     - The size step runs the reference with the kit's tc1 and tc2 applied to every res_unit body and quotes both currents. At tt, 0.6 V and 85 C the CCII and bias draw 2.898 uA as simulated and 3.308 uA with the kit's tc, under the 4.2 uA that the simulated total is held to ("nervequad sizer: bias block datasheet", section 3).

3 Findings of the third review
==============================

The follow row at cold_lo had been recorded as out of reach under R3. A sizing of the same eight transistors with another bias law then met it at seven corners, and the premise of that record (the replica must carry the follow load) was found false for the bench as built. The plan was reviewed again, and five faults were found. Each row below names the failing case, the fix that the design carries and the test or run that covers it. R9 and the mismatch part of R13 come with later parts of the design and say so.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R9
     - A second CCII used as the VAG buffer does not work at -40 C: its output impedance at 10 kHz is far above 2 % of R, and it sticks or oscillates with a VAG capacitor.
     - high
     - A buffer with its own current and loop gain, output resistance below 2 % of R at 10 kHz at every corner.
     - The bias block's buffer is a two-stage amplifier with Miller compensation on a current copied from the reference. Row vag_zout holds its impedance at 10 kHz with the heavy load to 2 % of R at every corner, and row vag_ring its step response; both miss at some corners ("nervequad sizer: bias block datasheet", section 7). The size step holds the impedance at tt to a nodal hand calculation within 20 % (test bias-7.7).
   * - R10
     - With X unloaded the CCII has a latched DC solution, and a VDD ramp lands in it.
     - high
     - Keep-alive devices M9 and M10 (DTMOS, gate at VAG) feed a few nA from VDD into B and A, so M1, M5 and M6 are never all off.
     - ``openx`` bench at every corner: one DC solution when X is forced from 0 to VDD (row x_open_solutions) and X within 20 mV of Y after a VDD ramp with the biquad X load (row x_ramp_settles). ``follow`` bench: open-X gain of 0.9 or more (row x_open_gain). The sizing loop runs both benches and fails on either. A test runs the earlier latching sizing and must read more than one solution at hot_lo.
   * - R11
     - One compensation cannot cover a 12 times current spread: slow at cold_lo, oscillating at hot_hi.
     - high
     - The cold end of the law rises, so the spread from -40 to 85 C is 4 times, and the compensation is RC of 4 res_unit and CC of 6 mim_unit, with the gate filter of M6 and M8 (finding R20). hot_hi is one of the sizer's corners.
     - ``quiet`` bench with the biquad X load at every corner and at tt, ss and ff at 0.6 V (rows x_loop_quiet, x_loop_quiet_high), ``step`` bench (x_loop_settles, x_step_error), ``loop`` bench for bandwidth and margin (x_loop_bandwidth and the stretch row loop_margin at every corner). The bandwidth of 100 kHz is not met at cold_lo and cold_hi; its analysis and attempts are in "nervequad sizer: X loop bandwidth".
   * - R12
     - The Z output conductance is not small against G of the biquad's resistors.
     - high
     - R and C chosen against f0 at every corner, the VO2 offset and the area, with the CCII modelled at transistor level.
     - The premise does not hold in this connection. With Y and Z on VO2 the matched X stage cancels gz: ``tclsh studies/biquad/port.tcl`` leaves 108, 83 and -51 nS at VO2 at tt, cold_lo and hot_hi against a predicted gz of 542, 291 and 964 nS, and the X loop's lag shows as -4.5 to -6.3 pF ("nervequad sizer: biquad sizing record", section 3). The sizer's prediction solves the CCII's nodes with the filter, and the size step's schematic band-pass runs hold it to within 10 % except f0 at tt (+10.3 %) and Q at cold_lo (+13.7 %). The R choice is 506.7 kohm, set by the area limit and the VO2 offset, not by gz. The benches of the CCII still load X with 280 kohm and 56 pF.
   * - R13
     - A 10 mV operating-point guard rejects good mismatch samples.
     - medium
     - Latches detected by their signatures, not by a fixed offset.
     - The band-pass and quiet benches of the biquad refuse a point by these signatures (A within 50 mV of VDD, B below 50 mV, VO1 or VO2 more than 40 mV from VAG), and the size step stops on one (test biquad-5.1). The mismatch bench comes with the biquad's sign-off. The CCII benches carry no such guard except the loop bench, which prints no margin where X sits more than 50 mV from Y.

3.1 Changes of the plan
-----------------------

Two choices of this design depart from the plan, and the reasons are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason
   * - M3 and M4 tie body to gate in deep n-wells, like M6 and M8
     - M6 copies M3. With M3 on the rail and M6 body-tied, the gain of the positive path through M6, (gm6/gm5)(gm1/gm3), exceeded one and the unloaded X loop oscillated. With the 4 times law, M3 on the rail also latched and lost the follow row at cold_lo. With both body-tied, M3 needs less VGS at -40 C, which leaves M1 its VSD at 0.4 V. These runs were made while the design was explored and were not kept as records.
   * - The stand-in law rises 4 times from -40 to 85 C (35.7 nA exp(0.01109 (T - 27)) into 12 replica fingers)
     - With the 12 times law no compensation gave margin at both ends. The law still opens the VAG window at both ends at 0.4 V.

Not covered by any run of this design: the junction leakage of the deep n-wells and isolated p-wells (not in the models nor in the extracted netlist), and mismatch beyond the offset row, in the bias block as in the CCII.

4 Findings of the fourth review
===============================

After the bias block and the biquad's sizing landed, the plan was changed in its sections on the bias block, the budgets, the layout and the sign-off. A further review of the changed plan, with the built project to read, found five faults. Its cases were worked by ngspice on the schematic netlists of commit 6b27a55. Each row below names the failing case, the fix and the test or run that covers it. A fix that is not built yet stands open in ``signoff/pending`` under the key that the row gives.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R14
     - A VDD ramp puts the biquad into its latch near VSS at every corner tried, and the keep-alive current into B holds it there. In mode ii with every input at VAG and VDD ramped from 0 in 100 us, at 3 ms: tt VO1 0.04 mV, VO2 0.22 mV, VAG 309 mV; cold_lo VO2 1.3 mV (also with a 1 ms ramp); hot_lo VO2 1.3 mV; hot_hi VO2 3.4 mV. X and Y sit near VSS, A is high and M8 sinks VAG/R2 through VO2.
     - high
     - A power-on release from the bias block holds VO2 (Y) at VAG, or A low, until the reference runs, and then lets go without loading a filter node. The latch signatures keep the VO guard, because A sits 63 to 107 mV below VDD in this state.
     - Built as a hold rather than a release of VO2: RY parts the CCII's Y from VO2, and MH in the bias block pins Y to VAG until a coupled POR, discharged by a stack on IBN, falls below VAG ("nervequad sizer: biquad power-up"). The ``startup`` bench runs all six modes at every corner with 0.1 and 1 ms ramps on the schematic (rows startup_settle and startup_release) until the biquad is laid out. Mode v at -40 C and the final deviation at ff still miss (``nervequad:spec:startup_settle``). The latch remains a DC solution ("nervequad sizer: DC solutions of the biquad, mode ii"), and after the inputs are held at the rails the filter stays in it (row startup_recovery, ``nervequad:spec:startup_recovery/schematic``).
   * - R15
     - At 0.4 V and -40 C the bias block has no room for cascodes or long-L, body-at-VSS mirrors, and an nfet flipped voltage follower cannot be biased. In the built block at cold_lo VAGR sits at 124 mV and VAG at 123 mV against 160 mV for a cascode, and MA has 37 mV, MB 53 mV. With the IBN-gated nfets at W 8, L 4 and body at VSS, MB keeps 4.5 mV and the replica current changes +55 % over the supply.
     - high
     - Every branch is budgeted at cold_lo: single saturated long-L devices on VAG and VAGR with their drain sensitivity carried in the 10 % budget, forward-body-biased low-density mirror diodes, and a regulated two-device reference stack. The size step prints VDS/UT of every device of the block at cold_lo.
     - Row bias_change after extraction at every corner, missed today (+47.4 % at cold_lo, ``nervequad:spec:bias_change``). The own row bias_current_change is not measured yet (``open:bias_current_change``), nor is the headroom print (``open:bias_headroom``). The redesign of the block comes with them.
   * - R16
     - The well rules of the plan contradicted one another, so the well check would flag good layouts. M3, M4, M6 and M8 share body net B (168 fingers), IBN holds five devices in the bias block, and every DTMOS column ends in a dummy_p with all its terminals on the device's gate inside the device's well.
     - medium
     - One rule: a DTMOS n-well holds the fingers of one device, and dummies with every terminal on that device's gate may share it; a deep n-well holds the bodies of one net.
     - Not built yet (``own:well_check``). Its tests are a shared deep n-well on one body net, which passes, two body nets and M5 merged with M7, which fail, and a dummy in a device's well, which passes. The planted fault of merged M5 and M7 wells stands in ``open:faults``.
   * - R17
     - The CI budget cannot hold the biquad's benches. At commit 24dbdc9 on two cores, make took 7:40, the own tests 8:36 and sign-off 40:29, of which about 18 min went to the nine runs of ``benches/openx.sp``. The biquad's benches add about 17 min.
     - medium
     - The open-X and follow benches clear the kit's hs compatibility mode for their dc sweeps, the sizer's decks carry the kit section's own cards in place of a ``.lib`` card, which made ngspice open every section's files, the table step loads the models once for each process corner, the own tests run their files on both cores and run stub benches without the kit, the six start-up modes share one deck per corner, and ``.ci/run`` prints the time of each stage and of each sign-off bench.
     - ``.ci/run`` prints the stage times, the time of each sign-off check from ``report.json`` and the runs of each bench from its run folders, and the README's CI tables give them for a clean-clone run. Tests bench3-9.1 and bench3-9.2 hold the open-X and follow figures and sweeps under hsa to runs with no mode. Test gmid-7.1 still rebuilds all 15 tables, now in five processes. The start-up deck comes with ``nervequad:spec:startup_settle``.
   * - R18
     - The area table was stale, and a bias box of 20,000 um2 cannot hold its own passives at 60 % fill. The first block's 49 res_unit and 12 mim_unit take 10,336 um2 of leaf area, which needs 17,227 um2 of box at 60 % fill.
     - medium
     - The area table is printed from the tiler's own figures, the bias block gets 30,000 um2 with fewer resistor units, and the tiler marks keep-out areas under the filter's capacitors (capm.8 and capm.11 keep via2 and other metal3 of the blocks off the plates).
     - Row area is open as ``nervequad:spec:area`` and the bias block's area as ``open:bias_area``. The packed floorplan with its fill and aspect targets, its fill test and the keep-out areas stand in ``open:floorplan``.

5 Faults found after sign-off
=============================

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 47

   * - #
     - Failing case
     - Severity
     - State
   * - R19
     - At ff and 85 C, at either supply, the filter has no running state: VAG sits 62 mV under VDD and the Z copy error from the X - Y offset outgrows R2.
     - high
     - Open; rows f0_bp_ff_hot and startup_settle_ff_hot.
   * - R20
     - With Vy held at -60 mV (-45 mV at cold_lo) and 100 kohm on X, the CCII's X oscillates: the fast path through B and M6 is positive feedback with gain over unity once M6 sinks the load.
     - high
     - Mended: M6 and M8 take their gates from BF behind RF (10 res_unit) with CF (6 mim_unit), their bodies from BB behind RB (1 res_unit); RC 4, CC 6. Row follow_hold met after extraction.
   * - R21
     - At ss, 0.4 V and 85 C the band-pass peaked near 50 kHz: the filter on VAG took the VAG buffer's resonance, whose margin the extracted block's parasitics had eaten.
     - high
     - Mended by RV, 4 res_unit in series with CVAG; rows f0_bp_vag and f0_bp_vag_ss_hot.
   * - R22
     - With the CCII as laid out, the band-pass at ss, 0.4 V, 85 C peaked at 42 kHz; the f0 rows hold the CCII on its schematic.
     - high
     - Met since R20's mend, 9.89 kHz; row peak_bp_xccii_ss_hot.
   * - R23
     - At ff, supply ramps of 0.3 ms and longer end latched at VDD since R20's mend cut CC from 16 to 6 units.
     - high
     - Open; row startup_run_xccii_ff; the attempts that start it lose other rows ("nervequad sizer: biquad power-up", section 8).
