======================================
nervequad sizer: bias block datasheet
======================================

1 Design
========

The bias block gives the CCII and the biquad their analog ground VAG. A weak-inversion reference sets the node VAGR through a replica of the CCII's input device, and a two-stage buffer on its own current copies VAGR to VAG. ``tclsh sizer/nq.tcl size`` sizes it after the CCII, on the CCII's law, into ``build/size/bias.tcl``; the netlist step writes ``netlist/bias.spice`` and the layout step tiles ``build/mag/bias.mag`` from the leaf cells, res_unit and mim_unit. Every bench of ``benches/`` takes VAG from this block.

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - VDD, VSS
     - supply, 0.4 to 0.6 V; VSS is the substrate
   * - VAG
     - analog ground, buffered copy of VAGR; 10 mim_unit (about 8 pF) to VSS through 4 res_unit inside the block
   * - HOLD
     - power-on hold of the CCII's Y input, pinned to VAG after a supply ramp and open once the block runs; tied to VAG where no filter hangs on it

The reference is the circuit of "nervequad sizer: bias reference runs", section 1. The replica REP, 12 fingers of the dtmos unit of M1 and M2, is the diode of a PTAT loop. MA, 36 dtmos fingers at a lower density, sits on R (32 res_unit in series from VDD), so the difference of the two VSG appears across R. The loop current flows through the cascode MB into the nfet diode MD, whose gate IBN drives the replica's sink (MS and MR under the cascode MC). MR has its body on VSS and MS its body at its gate, so the sink ratio rises with temperature and the replica current rises faster than PTAT. MU pulls VAGR low while the MiM unit CU holds its gate SX high after a supply ramp; MK discharges SX once IBN carries current, so MU is off in the running state.

The buffer takes its tail current from IBN. MI copies MD into the diode MBIAS, and MTAIL copies MBIAS into the DTMOS pair MIA (gate VAGR) and MIB (gate VAG). The nfet diodes MLA and MLB load the pair. MCA and the pfet mirror MPD, MPN bring the A current to the high-gain node N, and MCB the B current, so N rises as VAG rises above VAGR. N drives the output pfet MOUT. The output sink MSINK copies MLA, 18 times, so the sink also rises with VAG, and the output pushes and pulls from one quiescent current. RZ (16 res_unit) in series with CC (1 mim_unit) from N to VAG is the Miller compensation with its zero.

MSINK has its bodies at DA, and their junctions draw current from DA that grows with temperature. MLEAK, 48 fingers with gate and body at DB, draws two thirds as much from DB. Its drains sit on the net LK of their own, because Magic extracts a finger whose drain and source share one net without its source junction: with 72 fingers and drains on VSS, the sign-off run of commit 2ff563a put VAG 17 mV below VAGR at cold_lo on the extracted block, against 1 mV on the schematic, and the follow row of the CCII missed there. More MLEAK fingers slow DB and the VAG loop rings more (section 7).

The block also holds the filter's power-on release (design review, finding R14). The MiM array CP from POR to VDD carries POR up with a supply ramp, and the stack MP1 to MP6, one nfet_dt finger each with its gate on IBN, discharges it once the reference runs. While POR stands above VAG, MH (4 nfet_dt fingers, gate and p-well on POR) joins HOLD to VAG, so the CCII's Y input in the biquad sits at VAG and X follows it while VO2 settles on its own. Once POR falls below VAG, MH has no gate drive and HOLD is open. The stack makes the discharge slow enough to outlast a 1 ms ramp at 85 C. In the running state POR sits at VSS and the release draws no current. At 85 C the stack's p-wells on IBN draw junction current from the reference, which lowers the block's current at hot_hi by 10 % ("nervequad sizer: biquad power-up", section 7). The timing, the sizing and the filter's start-up are in "nervequad sizer: biquad power-up".

The CCII's keep-alive devices M9 and M10 have gate and well at VAG, so the current they feed into A and B is set by the reference through VAG. The block has no separate keep-alive output.

2 Devices
=========

Each finger is a repeat of the leaf unit named, and the fingers of a group share the nets given. The units are dtmos (pfet_01v8_lvt W 4 L 2, body at gate), dtmos_l1 (W 8 L 1), dtmos_s (W 8 L 0.35), nfet_dt (nfet_01v8_lvt W 8 L 0.5, body at gate in a deep n-well) and nfet (W 8 L 0.5, body at VSS).

.. list-table::
   :header-rows: 1

   * - Group
     - Unit
     - Fingers
     - Drain
     - Gate
     - Source
     - Role
   * - REP
     - dtmos
     - 12
     - VAGR
     - VAGR
     - VDD
     - replica of M1, diode of the PTAT loop
   * - MA
     - dtmos
     - 36
     - P2
     - VAGR
     - NR
     - PTAT pair
   * - MB
     - dtmos_l1
     - 48
     - IBN
     - VAGR
     - P2
     - cascode of MA
   * - MD
     - nfet_dt
     - 2
     - IBN
     - IBN
     - VSS
     - diode of the loop current
   * - MS
     - nfet_dt
     - 4
     - Y
     - IBN
     - VSS
     - replica sink, body at gate
   * - MR
     - nfet
     - 10
     - Y
     - IBN
     - VSS
     - replica sink, body at VSS
   * - MC
     - nfet_dt
     - 48
     - VAGR
     - IBN
     - Y
     - sink cascode
   * - MU
     - nfet_dt
     - 1
     - VAGR
     - SX
     - VSS
     - start-up pull-down
   * - MK
     - nfet_dt
     - 1
     - SX
     - IBN
     - VSS
     - start-up release
   * - MI
     - nfet_dt
     - 3
     - IB
     - IBN
     - VSS
     - buffer current from the reference
   * - MBIAS
     - dtmos
     - 2
     - IB
     - IB
     - VDD
     - tail diode
   * - MTAIL
     - dtmos
     - 10
     - S
     - IB
     - VDD
     - tail of the pair
   * - MIA, MIB
     - dtmos_s
     - 6 each
     - DA, DB
     - VAGR, VAG
     - S
     - input pair
   * - MLA, MLB
     - nfet_dt
     - 8 each
     - DA, DB
     - DA, DB
     - VSS
     - diode loads
   * - MCA, MCB
     - nfet_dt
     - 8 each
     - PA, N
     - DA, DB
     - VSS
     - copies to the second stage
   * - MPD, MPN
     - dtmos_l1
     - 3 each
     - PA, N
     - PA
     - VDD
     - pfet mirror
   * - MOUT
     - dtmos_l1
     - 36
     - VAG
     - N
     - VDD
     - output source
   * - MSINK
     - nfet_dt
     - 144
     - VAG
     - DA
     - VSS
     - output sink
   * - MLEAK
     - nfet_dt
     - 48
     - LK
     - DB
     - VSS
     - junction load of DB
   * - MH
     - nfet_dt
     - 4
     - HOLD
     - POR
     - VAG
     - power-on hold of the filter's Y
   * - MP1 to MP6
     - nfet_dt
     - 1 each
     - POR, PS1 to PS5
     - IBN
     - PS1 to PS5, VSS
     - slow discharge of POR, in series

The passive parts are R (32 res_unit, VDD to NR), CU (1 mim_unit, SX to VDD), RZ (16 res_unit, N to CM), CC (1 mim_unit, CM to VAG), RV (4 res_unit, VAG to VC), CVAG (10 mim_unit, VC to VSS) and CP (18 mim_unit, POR to VDD, chosen by the size step).

3 Sizing
========

The size step keeps the device groups of the design file and chooses the number of res_unit in R. The CCII was sized on the law of the former VAG stand-in, 35.7 nA exp(0.01109 (T - 27 C)) in the 12 replica fingers, which gives 16.98 nA at the cold corner (tt, 0.4 V, -40 C). R is the largest candidate whose simulated replica current still reaches that current there, because the CCII is signed off on the law as simulated. A larger resistor only lowers the current, so this choice holds the cold window with the least current. ngspice keeps the xhigh_po body at its nominal value over temperature, so each candidate is also run with the kit's tc1 and tc2 applied by scaling the body length, and that current is quoted beside it. The size step of this commit gave the figures below.

.. list-table::
   :header-rows: 1

   * - R (res_unit)
     - Replica current, simulated (nA)
     - With tc (nA)
   * - 26
     - 21.35
     - 18.23
   * - 28
     - 19.84
     - 16.94
   * - 30
     - 18.52
     - 15.81
   * - 32, chosen
     - 17.37
     - 14.82
   * - 34
     - 16.35
     - 13.95
   * - 36
     - 15.44
     - 13.18

With the kit's coefficients the chosen resistor gives 14.82 nA at the cold corner, 13 % under the law. The signed-off figures are those of the simulation, and the silicon estimate is quoted for the designer.

The supply current at the hot corner (tt, 0.6 V, 85 C) is held to 4.2 uA. Before the power-on release the size step gave 2.898 uA as simulated (CCII 1.578 uA, bias 1.320 uA) and 3.308 uA with the kit's tc (CCII 1.797 uA, bias 1.510 uA). The release's stack draws reference current at 85 C, and with it the block draws 1.186 uA at hot_hi on the schematic ("nervequad sizer: biquad power-up", section 7); the size step's figures with the release are not quoted here. The CCII's branches copy the replica, so its current with tc is scaled by the ratio of the replica currents with and without tc.

The VAG impedance at 10 kHz is held by hand at tt. The nodal equations of the buffer are solved at 10 kHz from the operating point of one finger of each group (gm, gmbs, gds and the gate, body and junction capacitances), with the reference's nets as AC ground and the heavy load of the impedance bench. The size step gave 3.527 kohm by hand against 3.724 kohm from benches/vag_zout.sp, 5.3 % apart, within the 20 % of the design file. Test bias-7.7 repeats the comparison at tt.

4 Law
=====

The replica current of the block at 0.5 V is listed below for each process corner at -40, 27 and 85 C, from section 1 of "nervequad sizer: bias block runs" (``tclsh studies/bias/block.tcl``), which also holds 0.4 and 0.6 V. The runs were made before the power-on release; its stack draws part of the reference current at 85 C, so the 85 C column stands above the block as built. The law of the former stand-in is 16.98, 35.70 and 68.0 nA at these temperatures, a rise of 4.0 times.

.. list-table::
   :header-rows: 1

   * - Process
     - -40 C (nA)
     - 27 C (nA)
     - 85 C (nA)
     - Rise, 85 over -40 C
   * - tt
     - 18.44
     - 40.48
     - 55.75
     - 3.02
   * - ss
     - 15.99
     - 35.05
     - 38.39
     - 2.40
   * - ff
     - 21.35
     - 46.99
     - 76.34
     - 3.58
   * - sf
     - 19.07
     - 44.15
     - 67.53
     - 3.54
   * - fs
     - 18.29
     - 39.05
     - 52.26
     - 2.86

The block rises 3.0 times at tt, short of the stand-in's 4 times and far short of the 12 times that the plan first asked for ("nervequad sizer: CCII sizing record" and the design review, finding R11, give the reason for 4 times). The current follows the process only in part. At ss and -40 C it falls 13 % under tt, while the VSG of the replica rises, so VAG drops to 66 mV at 0.4 V. At sf and 0.4 V, -40 C, the replica current falls to 11.86 nA and VAG to 30 mV. The follow row at the two crossings is in section 9.

5 Supply change
===============

The locked row bias_change is the largest change of the block's supply current over 0.4 to 0.6 V, taken from the current at the corner's own supply (benches/bias.sp). It misses at every corner (section 6), worst at -40 C, where the current rises 47 % from 0.4 to 0.6 V.

The replica alone rises 8.8 % from 0.4 to 0.6 V at tt and -40 C, and 18.6 % at ss and -40 C (section 4 and the law table of the runs record). Most of the block's current is the output stage of the buffer, and its change is larger for two reasons. MI copies MD with its drain at VDD - VSG(MBIAS), so the tail of the buffer grows with VDD through the drain-induced barrier lowering of the 0.5 um nfet. MSINK copies MLA with its drain at VAG, which follows VDD, so the same effect acts again on the largest current of the block. The study variants of section 3 of the runs record move both levers. Stacking MSINK as two series devices lowers the change at cold_lo from +47.4 % to +38.2 %, and stacking MI as well brings it to +25.6 %, but the output current falls with it and the VAG impedance at cold_lo rises from 25.0 kohm to 117.7 and 141.7 kohm. Neither meets the row, and neither is built. A cascode on MSINK biased from the reference, with a tail that holds its drain voltage, is the lever left.

6 Sign-off figures
==================

``signoff sim signoff/nervequad.toml vag_zout vag_step bandpass_vag bias bias_startup`` on the layout of the commit that carries this record gave the figures below, on the extracted netlist of the block. The supply current and VAG are the running point of benches/bias.sp with VAG unloaded. The ring is the worst of four steps of benches/vag_step.sp (section 7), and the start-up figures are the worse of the two loads of benches/bias_startup.sp (section 8). The table holds the power-on release and RV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Idd (uA)
     - VAG (mV)
     - Supply change (%)
     - VAG impedance at 10 kHz (kohm)
     - Ring (%)
     - Start-up, Idd (%)
     - Start-up, VAG (%)
   * - tt
     - 1.262
     - 309.7
     - -12.9
     - 4.72
     - 26.5
     - +0.438
     - -0.034
   * - cold_lo
     - 0.501
     - 122.7
     - +47.4
     - 34.15
     - 12.3
     - +0.188
     - +0.013
   * - cold_hi
     - 0.738
     - 320.7
     - -32.1
     - 9.98
     - 25.5
     - +0.136
     - +0.003
   * - hot_lo
     - 0.983
     - 296.7
     - +20.6
     - 13.13
     - 14.6
     - +3.487
     - -0.384
   * - hot_hi
     - 1.185
     - 495.5
     - -17.1
     - 7.83
     - 21.2
     - +3.603
     - -0.237
   * - ss
     - 1.009
     - 251.7
     - -15.5
     - 7.39
     - 26.1
     - +0.728
     - -0.076
   * - ff
     - 1.570
     - 367.5
     - -11.4
     - 3.38
     - 26.0
     - +0.265
     - -0.016
   * - rc_high
     - 1.107
     - 314.1
     - -12.6
     - 6.31
     - 21.6
     - +0.451
     - -0.035
   * - rc_low
     - 1.469
     - 304.4
     - -13.2
     - 3.44
     - 31.7
     - +0.421
     - -0.034

The supply change misses at every corner (section 5). The VAG impedance misses at cold_lo and hot_lo, and the ring at tt, cold_hi, ss, ff and rc_low. DRC, LVS and extraction of the block pass (section 10).

7 VAG impedance and stability
=============================

The impedance row holds the magnitude of the impedance of VAG at 10 kHz under the heavy load (70 pF and 250 kohm to 50 mV above the running VAG, the largest VAG load of the biquad's modes) to 2 % of R, 10.13 kohm for 4 res_unit. The load draws about 200 nA out of VAG, which MOUT must carry on top of MSINK's current, so at -40 C and 0.4 V MOUT runs on what is left of MSINK's current, and its gm sets 33.6 kohm after extraction. At tt the hand calculation of section 3 agrees with the schematic within 5.3 %.

The ring row shows the stability of the loop with the VAG MiM alone (2 pF outside) and with the heavy load. A 50 nA step is drawn from VAG and then pushed into it. VAG first swings out on its capacitance and returns to a settled deviation, and a loop short of phase margin swings back past it. The ring is that swing back in % of the first swing beyond the settled value, the decay of the loop's pole pair: 23 % at 45 degrees of margin (damping 0.42), 9 % at 60 degrees. Tests bias-5.8 and bias-5.9 hold the bench to the decay of series and parallel RLC blocks of known damping within 2 % and 0.3 points, with each load the worse one in turn. After extraction the heavy load rings 12.3 to 31.7 % (section 6), so the margin is about 37 to 55 degrees and no corner oscillates.

RV, 4 res_unit (507 kohm) in series with CVAG, puts a zero at about 39 kHz into the loop's output pole on CVAG; against the CI run of 7bebcaf, without RV, it took 2.6 to 4.7 points off the ring at every corner and moved the impedance at 10 kHz by at most 0.04 kohm (design review, finding R21). The filter hangs on VAG through C1 and R2 and through the source of its input, so the buffer's margin with the filter as its load depends on the filter's impedance near the buffer's crossover, which the CCII's X loop sets. Two rows hold the band-pass at ss, 0.4 V and 85 C, slow and hot at the low supply. f0_bp_vag_ss_hot runs the biquad's schematic, with the CCII inside it on its schematic too, and reads 9.08 kHz with Q 1.12. peak_bp_xccii_ss_hot (bench bandpass_xccii) runs the same circuit with the CCII as laid out, R and C from the schematic, and reads the frequency of VO1's largest gain: 9.89 kHz, with f0 9.53 kHz and Q 1.17. Both figures are from ``signoff sim signoff/nervequad.toml bandpass_xccii bandpass_vag`` on the working tree of the commit that carries this record (design review, finding R22).

A second CC unit moves the dominant pole down. On the schematic it brings the ring under 11 % at every corner and raises the impedance to 34.4 kohm at cold_lo, 10.60 kohm at cold_hi and 11.39 kohm at hot_lo (section 3 of the runs record), so it trades one row for the other and is not built. The pole at DA and DB, loaded by the gates and bodies of 144 MSINK and 48 MLEAK fingers, is the second pole of the loop, and a sink copied from a smaller node is the lever left for both rows.

8 Start-up
==========

benches/bias_startup.sp ramps VDD from 0 to the corner's supply in 100 us and holds it to 3 ms, once with 2 pF on VAG and once with the heavy load, and compares the supply current and VAG at 3 ms with the running point of each. After extraction the current ends within 3.61 % and VAG within 0.39 % of the running point at every corner, worst at 85 C (section 6), against 5 % of the rows bias_startup_idd and bias_startup_vag. At ss, 0.4 V and -40 C, the slowest start of the reference (row bias_startup_cold), the current ends 0.119 % over its running point with 2 pF and 0.377 % over it with the heavy load, and VAG within 0.04 %. MU draws current from VAGR only while SX is high, and in the running state MK holds SX at VSS, so the start-up device adds no current to the reference once it runs.

9 CCII with the bias block
==========================

Every CCII bench takes VAG from the block; the follow load and the Y source return to a stiff source at VAG's value. All rows of the CCII pass after extraction with the bias block, except the bandwidth row and the stretch rows of margin, overshoot and offset ("nervequad sizer: CCII sizing record", section 4). The follow error is 3.8 to 7.9 %, worst at cold_lo, against 10 %, and the step error 0.26 to 0.47 mV against 0.5 mV, worst at 85 C, where VAG sits 2 mV above VAGR (section 1 of the runs record).

The crossings outside the specification's corners were run with the bias block by ``tclsh studies/corners/corners.tcl crossings doc/crossings_runs.rst`` on the schematic of the commit that carries this record. At ss, 0.4 V and -40 C gmin stepping fails in the follow and step runs; the follow run converges by source stepping and the step run only by ngspice's transient operating point. The study voids both by its rule and did not rewrite its record, which still holds the runs with the former stand-in. The step figures at that point are not quoted. The follow figures below are read from the run folders ``build/runs/corners_crossings/follow_*`` of that command.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Follow error (%)
     - VAG (mV)
     - CCII current (uA)
   * - ss, 0.4 V, -40 C
     - 85.7
     - 66.4
     - 0.206
   * - sf, 0.4 V, -40 C
     - 96.9
     - 30.2
     - 0.126
   * - ss, 0.6 V, -40 C
     - 3.89
     - 262.7
     - 0.433
   * - ff, 0.4 V, 85 C
     - 12.7
     - 335.7
     - 2.516
   * - fs, 0.4 V, 85 C
     - 50.3
     - 369.0
     - 2.990
   * - ff, 0.6 V, 85 C
     - 17.3
     - 535.5
     - 2.706

Against the former stand-in (80.3 % and 18.5 %), the bias block gives 85.7 % at ss, 0.4 V, -40 C and 12.7 % at ff, 0.4 V, 85 C, both still over the 10 % of the follow row. At ss and -40 C the replica carries 13.89 nA against 17.37 nA at tt, and VAG stands at 66 mV, so M1 is left no headroom. The filter itself does not work at ss, 0.4 V, -40 C: wired as the start-up bench has it, it ends in its latch near VSS once the hold lets go, and with its inputs on a 10 kohm source a 2 mV input at 10 kHz throws it there. At ff and 85 C it has no running state at either supply ("nervequad sizer: running state at fast and hot").

10 Layout
=========

The layout step tiles the block from the leaf cells in columns of one group each, with R, RZ, RL and RV as res_unit strings and CU, CC, CVAG and CP as mim_unit arrays. Every DTMOS finger has its own n-well tied to its gate, and every nfet_dt finger its own p-well in a deep n-well tied to VDD. Before the release, the block occupied 188,220 um2 in a bounding box of about 498 by 378 um. With MH, the MP stack, the 18 units of CP and RV it occupied 280,160 um2. Since the tiler hangs the capacitor arrays side by side from one top edge and puts RV under the channel left of the n row, it occupies 220,497 um2 (the tiler's plan of the commit that carries this record), still with every group in one row of columns. The biquad's area estimate keeps 20,000 um2 for it. DRC, LVS and extraction of the block pass in the sign-off of the commit that carries this record.

11 Open points
==============

The points below stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Point
     - State
   * - Supply change (bias_change)
     - +47.4 % at cold_lo against 10 %, missed at every corner (section 5)
   * - VAG impedance (vag_zout)
     - 33.6 kohm at cold_lo and 10.63 kohm at hot_lo against 10.13 kohm (section 7)
   * - Ring (vag_ring)
     - up to 35.6 % at rc_low against 23 %, missed at seven corners (section 7)
   * - Law (open:bias_law)
     - rise of 3.02 times at tt against the 4 times the CCII was sized on (section 4)
   * - Area (open:bias_area)
     - 220,497 um2 against 20,000 um2 (section 10)
   * - Crossings (open:crossings)
     - the follow row misses at ss, 0.4 V, -40 C and at ff, 0.4 V, 85 C with the bias block; the filter latches at ss, 0.4 V, -40 C and has no running state at ff and 85 C (section 9)
