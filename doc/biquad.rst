======================================
nervequad sizer: biquad sizing record
======================================

1 Design
========

The filter is the single-CCII+ universal biquad of "Realization of Universal Biquad Using Ultra Low Power DT-MOS Based CCII" (section IV). The CCII's Z sits on node VO2 and its Y on VO2 through RY, 4 res_unit that carry no DC current, so that the bias block's power-on hold can pin Y to VAG after a supply ramp ("nervequad sizer: biquad power-up"). R1 runs from X to VO1, C1 from V1 to VO1, R2 from VO2 to V2 and C2 from VO2 to V3. R1 is drawn as two branches of R2's value: R1A from X to VO1 and R1B from VO1 to the pin AP, which is strapped to X for mode v, the mode wired as the paper's all-pass. ``tclsh sizer/nq.tcl size`` sizes the CCII first and then R and C of the filter, and writes ``build/size/biquad.tcl``. ``tclsh sizer/nq.tcl netlist -design build/size/biquad.tcl`` writes ``netlist/biquad.spice`` and its twin ``netlist/biquad_xccii.spice``, the same schematic named biquad_xccii. The sign-off knows no cell of that name, so a bench that instantiates the twin (``benches/bandpass_xccii.sp``) gets the CCII's extracted netlist inside it, while one that instantiates biquad runs the CCII on its schematic until the biquad has a layout. The layout of the biquad is not built yet.

The pins are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Use
   * - VDD, VSS
     - supply, 0.4 to 0.6 V; VSS is the substrate and the body of every xhigh_po unit
   * - VAG
     - analog ground, gate and well of the CCII's keep-alive devices
   * - V1, V2, V3
     - filter inputs, at VAG when not driven
   * - VO1, VO2
     - high-impedance outputs; MiM top plates face them
   * - X
     - CCII X terminal, for the strap of mode v and for test
   * - AP
     - end of R1B, tied to X for mode v
   * - HOLD
     - the CCII's Y behind RY, to the bias block's pin of the same name until the bias cell is placed inside the biquad

The filter is characterised for small inputs only. A 10 kHz input of 20 mV drives it into a limit cycle at 27 and 85 C and into its latch at -40 C, and one of 10 mV into its latch at 0.4 V and -40 C; no input level is specified or signed off.

Mode v is wired as the paper's all-pass. With the extracted CCII on the schematic filter VO1 shows a resonant peak above f0 in that mode, so it is no all-pass as built, and the notch of mode iv misses its 30 dB at tt and hot_hi (``open:modes_bench``, ``open:notch_bench``).

R1A, R1B and R2 are each a series chain of res_unit and C1 and C2 are each a parallel array of mim_unit. Every unit is its own kit instance in the netlist.

2 Passive units
===============

The resistance and capacitance of one unit are read from ``tables/passives.tsv``, which ``tclsh sizer/nq.tcl tables`` writes from one ngspice run per kit section (see "nervequad sizer: gm/ID and passive tables", section 5). The rc_high and rc_low corners of the specification map to the kit's hh and ll sections. The table at 27 C is shown below.

.. list-table::
   :header-rows: 1

   * - Section
     - res_unit (kohm)
     - mim_unit (fF)
     - tc1 of xhigh_po (1/K)
   * - tt
     - 126.685
     - 812.045
     - -2.47e-3
   * - hh
     - 145.683
     - 913.988
     - -2.62e-3
   * - ll
     - 107.687
     - 715.921
     - -2.32e-3

The sheet estimate of 2000 ohm/sq times 40.16/0.69 gives 116.4 kohm, 8 % below the model. ngspice applies no temperature coefficient to the xhigh_po body, so the simulated unit stays within 0.011 % from -40 to 85 C. The sizer also gives a silicon estimate with the kit's tc1 and tc2 (2.7e-6/K2) about 25 C, in which the unit is 17.2 % higher at -40 C and 13.8 % lower at 85 C than the simulated one. The CCII's compensation prediction reads the same table.

3 Model
=======

The sizer's prediction solves the CCII's own nodes (B, A and CM of the X loop) together with X, VO1 and VO2 from the tables' gm, gds and capacitances, and finds f0 and Q of mode ii at VO1 from the peak and the two 3 dB points, as the band-pass bench does. The closed forms with Rx, gz, the current gain and the node capacitances are kept beside it. They agree with a sympy solution of the nodal equations (``checks/closed_forms.py``, test file ``closed_forms.test``) to 1e-15.

The closed forms treat gz as a conductance from VO2 to ground. In this connection that is wrong. Y and Z share VO2, X follows Y, and M5 and M6 at X match M7 and M8 at Z, so the output conductance of the Z stage is cancelled by that of the X stage. ``tclsh studies/biquad/port.tcl`` drives one node holding Y and Z at 10 kHz with the biquad's R1 and C1 on X and subtracts the current of the X branch ("nervequad sizer: CCII admittance at VO2"). What is left is 108, 83 and -51 nS at tt, cold_lo and hot_hi against a predicted gz of 542, 291 and 964 nS. The larger part is a negative capacitance of -4.5 to -6.3 pF, the phase lag of the X loop, which raises f0 and Q. The transistor-level model carries both effects, and with an ideal loop it falls to the closed form without gz (test biquad-4.1).

4 Choice of R and C
===================

Each whole number of res_unit from 2 to 6 is tried with the C that puts the predicted f0 at 10 kHz at tt. The table below is the trade of the size run of the commit that carries this record. The area is that of the tiled CCII (67,656 um2, from the tiler's plan), the three R branches and the two C arrays at their leaf areas, and 35,000 um2 kept for the bias cell and the routing. The VO2 offset is the 3 sigma copy error of M5 to M8 times the Z quiescent current times R2 at its worst corner (85 C).

.. list-table::
   :header-rows: 1

   * - R units
     - R (kohm)
     - C units
     - C (pF)
     - f0 lowest (kHz)
     - f0 highest (kHz)
     - VO2 offset, 3 sigma (mV)
     - Area (um2)
     - Misses
   * - 2
     - 253.4
     - 85
     - 69.02
     - 7.667
     - 13.050
     - 14.4
     - 180,013
     - f0 window, area
   * - 3
     - 380.1
     - 58
     - 47.10
     - 7.605
     - 13.212
     - 21.7
     - 155,934
     - f0 window, area
   * - 4
     - 506.7
     - 44
     - 35.73
     - 7.618
     - 13.437
     - 28.9
     - 143,593
     - f0 window
   * - 5
     - 633.4
     - 36
     - 29.23
     - 7.523
     - 13.481
     - 36.1
     - 136,670
     - f0 window, offset
   * - 6
     - 760.1
     - 31
     - 25.17
     - 7.328
     - 13.353
     - 43.3
     - 132,456
     - f0 window, offset

Four units (R = 506.7 kohm) and 44 units (C = 35.73 pF) are chosen. Fewer resistor units break the 150,000 um2 limit, because C grows as R falls, and more break the offset target of 30 mV, three quarters of the 40 mV latch guard of the band-pass bench. Every row misses the f0 window at rc_low. The predictions of section 5 do not hold at cold_hi either. With the CCII inside the biquad on its schematic, as the sign-off's band-pass rows run it until the biquad has a layout, the band-pass bench gives 11.39 kHz there against 10.48 kHz predicted, and 11.68 kHz at ss with 0.6 V and -40 C; with the CCII's extracted netlist in its place it gives 11.94 and 12.10 kHz, both inside the window, and 14.80 kHz at rc_low (section 7). The passive corners alone spread RC by 1.73 times (ll against hh) and the predicted f0 by 1.77 times, more than the window's 1.667, so no choice of R and C meets f0_bp at both rc corners untrimmed. The f0 trim by switched C units is the lever. R is five times the follow row's 100 kohm, so X drives it with margin.

5 Predictions
=============

The predicted f0 and Q at every corner of the specification are listed below, from the simulator's view of the passives, from the silicon estimate, and from the closed forms.

.. list-table::
   :header-rows: 1

   * - Corner
     - R (kohm)
     - C (pF)
     - f0 (kHz)
     - Q
     - Silicon f0 (kHz)
     - Silicon Q
     - Closed-form f0 (kHz)
     - Closed-form Q
   * - tt
     - 506.74
     - 35.73
     - 10.085
     - 1.179
     - 10.136
     - 1.182
     - 9.780
     - 0.877
   * - cold_lo, cold_hi
     - 506.72
     - 35.73
     - 10.484
     - 1.649
     - 9.092
     - 1.326
     - 9.256
     - 0.921
   * - hot_lo, hot_hi
     - 506.69
     - 35.73
     - 9.601
     - 1.104
     - 11.205
     - 1.150
     - 10.580
     - 0.815
   * - ss
     - 506.74
     - 35.73
     - 10.114
     - 1.174
     - 10.164
     - 1.177
     - 9.762
     - 0.878
   * - ff
     - 506.74
     - 35.73
     - 10.055
     - 1.183
     - 10.105
     - 1.187
     - 9.798
     - 0.876
   * - rc_high
     - 582.73
     - 40.22
     - 7.618
     - 1.074
     - 7.661
     - 1.076
     - 7.690
     - 0.865
   * - rc_low
     - 430.75
     - 31.50
     - 13.437
     - 1.464
     - 13.492
     - 1.470
     - 12.810
     - 0.890

The model sees VDD only through the bias law, so it gives cold_hi the line of cold_lo and hot_lo that of hot_hi. That line does not hold at cold_hi, nor does its silicon estimate: the band-pass bench gives 11.39 kHz there against 10.53 kHz at cold_lo with the CCII on its schematic, and 11.94 against 10.94 kHz with the CCII extracted (section 7).

6 Schematic runs
================

The size step runs the band-pass bench (mode ii, V3 driven, VO1 out) on the schematic with VAG from the bias block and Y behind RY at tt, cold_lo and hot_hi, and the quiet bench (a 1 mV, 1 us kick on V3, deviation of VO1 and VO2 from 1 to 3 ms) at hot_hi and at ff with 0.6 V. Solved from scratch, ngspice's operating point lands in the latch near VSS (design review, R2), with VO1 and VO2 at about 0 V. Both benches therefore solve it once with VO2 held at VAG through 1 ohm and again from that solution as nodesets with the hold raised to 1e15 ohm, and refuse any point with A within 50 mV of VDD, B below 50 mV, or VO1 or VO2 more than 40 mV from VAG. The size step stops on such a point (test biquad-5.1). The results of the size run of the commit that carries this record are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 (kHz)
     - Predicted f0 (kHz)
     - Q
     - Predicted Q
     - Quiet deviation (mV)
   * - tt
     - 10.495
     - 10.085 (+4.1 %)
     - 1.177
     - 1.179 (-0.2 %)
     - not run
   * - cold_lo
     - 10.559
     - 10.484 (+0.7 %)
     - 1.559
     - 1.649 (-5.5 %)
     - not run
   * - hot_hi
     - 9.732
     - 9.601 (+1.4 %)
     - 1.525
     - 1.104 (+38.2 %)
     - 0.00005
   * - ff, 0.6 V
     - not run
     - 
     - 
     - 
     - 0.0007

The filter is quiet at hot_hi and at ff with 0.6 V, far inside the 1 mV limit, so the oscillation of finding R11 does not occur with this compensation and load. The prediction of f0 is within 4.1 % at the three corners and that of Q within 10 % at tt and cold_lo; at hot_hi Q is off by +38.2 %, where the filter peaks more than the model's. The model drives M6 and M8 from BF and leaves out their bodies' path through RB, which still reaches them near f0; no run has told how much of the gap that is. The simulated f0 at tt is 10.50 kHz rather than 10 kHz.

7 Open points
=============

The f0 window is missed at rc_low in every sizing (13.44 kHz predicted), and the silicon estimate adds 13.60 kHz there. The figures below are from one ``signoff sim`` of commit 5b77a61 with a probe configuration, not kept, that adds stretch rows at every corner and at ss, 0.6 V, -40 C; R and C are from the schematic and the bias block is extracted. The biquad has no layout, so a bench that instantiates biquad runs the CCII inside it on its schematic, as the sign-off's schematic items do; the extracted CCII was run with each deck's filter on the twin ``netlist/biquad_xccii.spice`` (``benches/bandpass_xccii.sp``, and a copy of ``benches/bandpass.sp``, not kept).

.. list-table::
   :header-rows: 1

   * - Point
     - bandpass, CCII on its schematic (kHz)
     - bandpass, CCII extracted (kHz)
     - bandpass_vag, CCII on its schematic (kHz)
     - bandpass_xccii, CCII extracted (kHz)
   * - cold_lo
     - 10.53
     - 10.94
     - 10.04
     - 10.71
   * - cold_hi
     - 11.39
     - 11.94 (Q 2.13)
     - 10.96
     - 11.68
   * - ss, 0.6 V, -40 C
     - 11.68
     - 12.10 (Q 2.88)
     - 11.22
     - 11.96
   * - hot_lo
     - 9.42
     - 9.65
     - 9.05
     - latched
   * - rc_low
     - 14.11
     - 14.80
     - 13.47
     - 14.18

With the CCII extracted the band-pass stays inside the window at cold_hi and at ss, 0.6 V, -40 C, at a higher f0 and Q than with the CCII on its schematic, and misses it at rc_low, the passive spread. With V1 and V2 on the VAG net and the CCII extracted, bandpass_xccii finds only the latch at hot_lo: the first, held solve of ``benches/bandpass_run.sp`` ends with B at -287 V, and the released one lands in the latch. The running state is there: a copy of that run, not kept, released from the operating point of the run with V1 and V2 on the ideal copy of VAG, reads 9.31 kHz with Q 1.31, so the bench's first solve, not the filter, fails at that point. At ss, 0.4 V and 85 C, bandpass_xccii reads 9.53 kHz with its largest gain at 9.89 kHz (row peak_bp_xccii_ss_hot). In the run of commit a475d8d every one of the 20 mismatch samples at tt ended in a latched state, so the bench printed no f0 for them. The filter does not work at ff and 85 C at either supply ("nervequad sizer: running state at fast and hot"). The prediction misses of section 6 come from the X loop model. The area estimate of 143,593 um2 leaves 6,407 um2 under the limit, and the CCII alone takes 67,656 um2 against 35,000 um2 in the plan's budget. The biquad layout, its sign-off benches (band-pass, notch, modes, supply, startup) and the bias cell are not built. All of these stand in ``signoff/pending``.
