=================================
nervequad sizer: biquad power-up
=================================

1 Design
========

The single-CCII biquad has a second DC solution near VSS, and a supply ramp from 0 V lands in it (design review, finding R14). In that state X and Y sit near VSS, M1 and M2 are fully on, A and B are high, and M8 sinks VAG/R2 through VO2. Y and Z share VO2, so a common-mode move of X and VO2 feeds itself through the Z copy of the X current, and from a ramp the CCII's class-AB sink wins before A can come down.

The filter leaves this state through a power-on hold in the bias block. In the biquad the CCII's Y input no longer sits on VO2 itself but behind RY, 4 res_unit (about 507 kohm) from VO2, on the pin HOLD. While the bias block's node POR stands above VAG, MH joins HOLD to VAG, so Y sits at VAG and the CCII works as a follower of VAG whatever VO2 does. X comes up to VAG, the Z current falls to its quiescent value and VO2 settles at VAG through R2. When POR falls below VAG, MH is open and Y follows VO2 through RY, which carries no DC current. The parts are listed below.

.. list-table::
   :header-rows: 1

   * - Part
     - Block
     - Value
     - Role
   * - RY
     - biquad
     - 4 res_unit, VO2 to HOLD
     - parts Y from VO2, so that a weak MH can pin Y
   * - MH
     - bias
     - 4 nfet_dt fingers, HOLD to VAG, gate and p-well on POR
     - the hold
   * - CP
     - bias
     - 18 mim_unit, POR to VDD, chosen by the size step
     - carries POR up with the ramp
   * - MP1 to MP6
     - bias
     - 1 nfet_dt finger each in series, gates on IBN
     - discharge POR once the reference runs

MH has its p-well on POR. A pass device with its body on VSS would need its source on VSS in the nfet unit, and the pfet units tie their wells to their gates. In the running state POR sits at VSS, MH's p-well and gate are at VSS and its junctions are reverse biased by VAG, and no current flows in CP or the stack. RY adds a pole with the input capacitance of M2 far above 10 kHz, and the size step's band-pass runs include it.

The filter starts from supply ramps of 0.1 to 1 ms, those of the start-up bench, at every corner of the lock but ff, with the limits of mode v in sections 4 and 7. At ff (0.5 V, 27 C) it starts from ramps of 0.1 and 0.2 ms, and ramps of 0.3 ms and longer end in a latch with X, VO1 and VO2 at VDD (section 8). A 10 us ramp at ff and a 10 ms ramp at tt, hot_lo and ff leave it in a latch; the sign-off runs no other ramp. The hold acts only after a ramp from 0 V: a dip of the supply to 0.25 V at tt, or a drop to near 0 V for 0.2 ms at 0.4 V and 85 C, leaves the filter latched.

2 Release timing
================

CP couples the supply ramp into POR, and the stack discharges it at a fraction of the reference current. The hold must outlast the ramp where the reference current is largest and the ramp is slow (tt, 0.4 V, 85 C, 1 ms ramp), and it must let go before the start-up bench takes its window where the current is least (tt, 0.4 V, -40 C). The discharge current rises about six times from -40 to 85 C, so one capacitor serves both ends only with a hold of several ms at -40 C.

The size step runs ``benches/bias_release.sp`` on the bias block alone for every candidate of the design file: the 1 ms ramp at the hold corner, and both ramps at the release corner, where the later release counts. It takes the fewest units whose hold lasts 0.8 ms after VAG reaches 95 % of its final value and whose hold lets go within 6.5 ms of the end of the ramp. The size step of this change printed the figures below.

.. list-table::
   :header-rows: 1

   * - CP (mim_unit)
     - Hold at tt, 0.4 V, 85 C (ms)
     - Let go after the ramp at tt, 0.4 V, -40 C (ms)
   * - 14
     - 0.55
     - 4.69
   * - 16
     - 0.71
     - 5.36
   * - 18, chosen
     - 0.86
     - 6.03
   * - 20
     - 1.02
     - 6.70

The 0.8 ms comes from the filter runs of section 5. With 16 units the start-up bench latched at 85 C, 0.4 V and the 1 ms ramp, and with 18 it settled. The 6.5 ms is the start of the bench's settle window, 7 ms after the ramp, less 0.5 ms for the filter to settle.

3 Start-up bench
================

``benches/startup.sp`` runs the filter with its bias block in the six modes of "Realization of Universal Biquad Using Ultra Low Power DT-MOS Based CCII" (section IV), once with a 0.1 ms and once with a 1 ms supply ramp, twelve transients in one deck per corner. An input that the mode drives is quiet and hangs on an ideal follower of VAG. An input that the mode leaves unused is tied to the VAG net and loads the buffer. Mode v ties AP to X. Every node starts at 0 V. The settle figure of an output is the larger of its largest deviation from VAG and its peak-to-peak over the last 2 ms, which start 7 ms after the end of the ramp. The bench also prints the time at which POR falls below VAG.

The rows are listed below.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - startup_settle
     - startup.settle_mv, worst output, mode and ramp
     - at most 10 mV
   * - startup_release
     - startup.release_ms, latest release after the end of the ramp
     - 0 to 6.5 ms
   * - startup_recovery
     - startup.recovery_mv, mode vi after V1 and V3 were held at VDD from 7.1 to 7.6 ms and at VSS from 8.1 to 8.6 ms, settle figure of the 2 ms from 9.6 ms
     - at most 10 mV
   * - startup_run_xccii_ff
     - startup_xccii.run_mv at ff, largest deviation of VO1 or VO2 from VAG 8 to 9 ms after 0.3 and 1 ms ramps, mode ii, the CCII extracted
     - at most 40 mV

Until the biquad is laid out, the rows run on the schematic netlists. Test biquad-7.1 holds the bench's figures to a filter of sources with a known offset, sine and POR, so a swapped output, sign or edge shows.

``benches/startup_xccii.sp`` holds the CCII as laid out: the filter is the twin ``netlist/biquad_xccii.spice``, whose CCII the sign-off gives its extracted netlist, with R and C of the schematic. It is wired as ``benches/bandpass_xccii.sp``, mode ii with V1 and V2 on the bias block's VAG net, V3 through 10 kohm from a quiet source on VAG and 1 pF on VO1 and VO2, and every node starts at 0 V. Its row asks for the running state, not the settle figure: 40 mV is the distance from VAG at which ``benches/bandpass_run.sp`` calls an output latched. Tests bench3-11.1 to bench3-11.6 hold its figure to a filter of sources: an output just inside and just past the limit, the worst output and ramp in both orders, an output under VAG, a kick before and inside the window, and a stub or netlist that is missing.

4 Figures
=========

The figures below come from the start-up bench in ``signoff run signoff/nervequad.toml`` on the tree of commit d8b91c2, worst of both ramps. The biquad has no layout, so these runs hold the biquad and the CCII inside it on their schematics, with the bias block extracted; every figure of this section holds the CCII on its schematic. The release is counted from the end of the ramp.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settle, modes i to iv and vi (mV)
     - Settle, mode v (mV)
     - Release (ms)
   * - tt
     - 4.06
     - 4.1
     - 1.85 to 2.31
   * - cold_lo
     - 7.78
     - 100.8
     - 6.20 to 6.35
   * - cold_hi
     - 1.73
     - 104.2
     - 5.37 to 5.74
   * - hot_lo
     - 0.77
     - 0.8
     - 0.27 to 1.41
   * - hot_hi
     - 9.81
     - 9.8
     - 0.41 to 1.32
   * - ss
     - 0.13
     - 0.1
     - 2.97 to 3.35
   * - ff
     - 132.40
     - 132.4
     - 0.91 to 1.42
   * - rc_high
     - 4.46
     - 4.5
     - 2.45 to 2.92
   * - rc_low
     - 3.59
     - 3.6
     - 1.32 to 1.78

At every corner but ff the filter reaches its operating point in every mode but v. The settle figure is then the final deviation of VO1, which is the CCII's X - Y offset plus VO2's own deviation. At ff it does so after the 0.1 ms ramp, 10.22 mV, and after the 1 ms ramp it ends in the latch at VDD in every mode (section 8). On the schematic, mode v settles at the corners of 27 and 85 C but ff and fails at -40 C (section 7). With the CCII's extracted netlist in the filter, mode v fails to settle at hot_hi after a 1 ms ramp: in a probe deck of the twin netlist, not kept, with AP on X and V1 and V2 driven through 10 kohm from a source on VAG, run with ``signoff sim`` at hot_hi on the tree of commit d8b91c2, VO1 swung between 37 mV under and 101 mV over VAG from 8 to 10 ms after the start. At tt a second deck, the probe of section 5 with the release inside the CCII and every input tied to VAG, run without the kit's compatibility mode on the tree of commit 934e2fd, gave 4.05 mV from VO1 against 4.06 mV from this bench on that tree, with VO2 0.88 mV in both.

5 Attempts
==========

The releases below were tried before the one of section 1. Each was run with ngspice alone, without the kit's compatibility mode, on the schematic netlists of commit 7158ea9 with the change named, in mode ii and with every input tied to VAG, with 0.1 and 1 ms ramps and runs of 3.1 and 4 ms. Those decks were probes and are not kept. Settle figures are the worst output over the last 2 ms.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - None
     - latched at tt, cold_lo, cold_hi, hot_lo and hot_hi in every mode and ramp; with every input on a follower of VAG, only tt with the 0.1 ms ramp settled (4.0 mV)
   * - Ideal switch of 1 kohm from VO2 to VAG, opened 0.2 ms after the ramp
     - settled at tt 4.0 mV, cold_lo 7.8 mV, hot_hi 8.6 mV with both ramps; with 10 kohm hot_hi latched at 0.1 ms, with 30 kohm at both ramps, with 300 kohm everywhere
   * - Ideal switch of 1 kohm from B to VSS, opened abruptly or through an nfet whose gate falls over 30 or 300 us
     - latched at tt and cold_lo; A stood at VDD and X 58 mV above Y when the hold let go
   * - Ideal switch of 1 kohm from A to VSS
     - tt ended with X and Y near VDD (VO2 187 mV above VAG), cold_lo and hot_hi latched
   * - nfet from A to VSS on SX, the reference's own start-up signal, 2, 10 and 40 fingers
     - 10 fingers settled at tt with the 0.1 ms ramp only; 40 fingers held the filter near VDD (494 mV above VAG at tt); SX falls within about 30 us of the reference starting
   * - nfet from VAG to VO2 on SX, 10 and 40 fingers
     - latched at every corner; at 0.4 V and -40 C an nfet with its gate at VDD passes too little to beat M8
   * - Detector of Y against VAG driving the hold of section 1, no timer
     - with a sink of 8 units every corner settled, but the detector trips at Y 60 mV below VAG at -40 C, inside the follow row's range; with 24 units cold_lo stuck with VO2 107 mV below VAG
   * - POR pulled up by a pfet on VAG
     - at 85 C the reference starts at a low supply and VAG tracks it, so the hold let go before the ramp ended and the filter latched
   * - RY and MH on a coupled POR, CP 4, 8 and 16 mim_unit, stacks of 1, 4 and 6
     - CP 4 with one MP settled at tt and hot_hi with the 0.1 ms ramp; CP 8 with a stack of 4 settled everywhere but hot_lo with the 1 ms ramp; CP 16 with a stack of 6 settled at every device corner, the design of section 1

Only a stiff pin of Y settles every corner: 1 kohm passes and 10 kohm does not. A MOS switch at 0.4 V and -40 C has a few hundred mV of gate drive and cannot reach that from VO2, but parted from VO2 by RY, Y needs no current, so a weak MH holds it. The latch is not removed: with the hold let go it remains a DC solution of the filter (section 6), and nothing brings the filter back from it once the hold has let go.

6 DC solutions
==============

"nervequad sizer: DC solutions of the biquad, mode ii" counts the DC solutions of the filter by forcing VO2 from 0 to VDD with the methods of ``benches/openx.sp``, before the change (commit 7158ea9) and after it. The release leaves the count at 3 or 5 at every corner but hot_hi, where the M2 gate current, forward-biased DTMOS junctions at 0.6 V and 85 C with Y near VSS, lifts Y through RY and leaves one solution. The latch near VSS remains at the other corners.

7 Open points
=============

The points below stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Point
     - State
   * - Mode v at -40 C
     - with AP on X the two R1 branches load X in parallel, and at -40 C the X loop (37.8 kHz and 38.7 degrees after extraction at cold_lo with the normal load) rings into a limit cycle or the latch; the ideal 1 kohm pin of section 5 fails there alike, so the release is not its cause
   * - Slow ramps at ff
     - after the 1 ms ramp the filter ends in the latch at VDD in every mode, and with the CCII extracted after every ramp from 0.3 ms (section 8); after the 0.1 ms ramp VO1 ends 10.2 mV above VAG, the CCII's X - Y offset at ff plus VO2's 3.2 mV
   * - Mode v with the CCII extracted
     - at hot_hi after a 1 ms ramp mode v does not settle (section 4)
   * - Recovery from the rails (startup_recovery)
     - 189.2 mV at tt in the sign-off run of section 4: after the inputs were held at the rails the filter sits in its latch, because the latch remains a DC solution and the hold acts only after a supply ramp
   * - Supply current and VAG after the ramp
     - not measured against the running point yet
   * - Reference current at 85 C
     - the stack's gates and p-wells sit on IBN, and at 85 C their junctions to the stack's nodes at VSS draw part of the reference current; on the schematic at hot_hi the block's supply current falls from 1.320 to 1.186 uA, IBN from 150.2 to 146.2 mV and VAG rises from 491.6 to 495.4 mV (operating points with the stack's gates on IBN and on VSS), and the CCII's X loop bandwidth there falls from 211 to 133 kHz (``signoff sim ... loop --corner hot_hi --schematic`` at 7158ea9 and on this change), still over its 100 kHz; a stack biased from a diode of its own would cost a few nA in the running state
   * - Layout
     - RY is a part of the biquad, which is not laid out; MH, CP and the stack are in the bias block's layout

8 Slow ramps at ff
==================

Row startup_run_xccii_ff (section 3) asks for the running state at ff after ramps of 0.3 and 1 ms, with the CCII as laid out. It is unmet: 131.9 mV, VO1 and VO2 131.9 and 131.4 mV above VAG after both ramps (``signoff sim signoff/nervequad.toml startup_xccii --corner ff``). The start-up bench shows the same latch at ff after the 1 ms ramp in every mode. A deck of the row's circuit with the extracted CCII, run at ff with ramps of 0.1 to 1 ms in steps of 0.1 ms, ran after the 0.1 and 0.2 ms ramps and ended latched after every longer one.

A probe deck of the row's circuit with the CCII on its schematic, 1 ms ramp at ff, not kept, traced the start. Until about 0.62 ms, with VDD at 0.31 V, the filter sits in the latch near VSS: at 0.615 ms X and VO2 are within 6 mV of VSS, Y at 57 mV against VAG at 172 mV, and MH carries the 106 nA that RY draws from Y. Within the next 80 us A falls to 73 mV, M5 and M7 drive X and VO2 up, and at 0.70 ms X, VO2 and Y stand at 345, 338 and 337 mV, above VAG (220 mV). From then on Y follows VO2 within 1 mV. POR stands only about 0.1 V above VAG, and MH carries 1.5 nA; to hold Y 60 mV under VO2 it would have to carry about 120 nA through RY. With X and Y near VDD, M1 and M2 are off, A sits at 0.18 to 0.23 V, where M4's copy of M9 meets M10, and M5 and M7 keep X, VO1 and VO2 at VDD. That state stays after POR lets go. In a probe copy of the start-up bench, mode ii, on the schematic netlists of attempt 1 below with CC edited, the same latch forms with CC of 6 mim_unit, while with 14 A climbs back to 0.37 V by 0.77 ms and X returns to VAG by the end of the ramp. So the hold cannot bring the filter back from VDD at ff, and whether the swing out of the latch near VSS reaches VDD depends on how fast the X loop slews through CC and on the balance at A, as the levers below show.

The attempts below were run on working trees of the commit that added the row, with the change named. Where a change was sized and laid out, ``make`` ran first. "Probe" marks decks that are not kept. The design as built gives 131.9 mV on the row, 53.3 and 64.1 kHz of x_loop_bandwidth at cold_lo and cold_hi and 4.31 to 7.93 % on follow_hold, and two of ten mismatch samples at hot_hi end latched in the row's circuit (107.8 and 99.0 mV, ``signoff sim ... startup_xccii --corner hot_hi --samples 10``).

.. list-table::
   :header-rows: 1

   * - #
     - Change
     - Runs
     - Start-up at ff
     - Rows lost where they hold as built
   * - 1
     - CC of 10 mim_unit
     - sized and laid out; ``signoff run`` with a probe configuration
     - 131.9 mV after both ramps; the start-up bench 132.4 mV after the 1 ms ramp in every mode
     - none; x_loop_bandwidth falls to 33.0 and 38.7 kHz at cold_lo and cold_hi, and startup_settle at cold_lo rises to 375.3 mV in mode v
   * - 2
     - CC of 12 and of 14 mim_unit
     - sized and laid out; ``signoff sim ... startup_xccii --corner ff``; a probe copy of ``benches/startup.sp`` at ff on the schematic netlists of attempt 1 with CC edited, ramps of 0.1 to 1 ms
     - CC 12: 131.9 mV after both ramps; CC 14: 131.9 mV after 0.3 ms, 10.2 mV after 1 ms. On the schematic both run in modes i to iv and vi at every ramp, and mode v ends latched or cycling after most ramps of 0.3 ms and longer; CC 11 there, run at 0.2, 0.3, 0.5 and 1 ms, latched after the 0.3 ms ramp only
     - not run
   * - 3
     - CC of 16 mim_unit
     - sized and laid out; ``signoff run`` with a probe configuration; ``signoff sim ... startup_xccii --corner hot_hi --samples 10``
     - met, 10.22 mV; the ten samples at hot_hi run, 5.40 to 16.07 mV
     - x_loop_bandwidth 45.6 kHz at hot_lo and 52.6 at hot_hi; follow_hold 13.20 % at cold_lo; startup_settle 112.0 mV at hot_hi, 224.6 at ss and 135.8 at rc_low; startup_recovery 10.33 mV at hot_hi; the size step's area sum for R of 4 res_unit 153,870 um2, over the 150,000 of row area
   * - 4
     - mim_unit capacitors added from CM to X in the extracted CCII
     - probe deck of the row's circuit at ff, ramps of 0.1 to 1 ms in steps of 0.1 ms
     - latched from 0.3 ms on with CC of 6 to 12 units, from 0.3 to 0.9 ms with 14 and from 0.3 to 0.5 ms with 15; ran at every ramp with 16 to 18
     - not run
   * - 5
     - M10 at 5 fingers against M9 at 4, so that A rises when M1 and M2 are off
     - netlist/ccii.spice edited; ``signoff sim ... follow follow_hold offset loop step openx startup_xccii --schematic``, and the probe copy of the start-up bench
     - ran in modes i, ii, iii, v and vi at every ramp of 0.1 to 1 ms, VO1 8.6 mV above VAG
     - follow_hold 13.80 % at cold_lo; at rc_low the open-X run ends with X at -552 mV and the loop bench prints no figure; offset_3sigma (stretch) 10.48 mV against 5.12 in the same run of the design as built
   * - 6
     - M4 at 18 fingers against M3 at 21
     - netlist/ccii.spice edited; ``signoff sim ... follow follow_hold offset loop step openx startup_xccii startup --schematic``
     - the start-up bench 0.13 mV at ff in every mode
     - follow_hold 10.16 % at cold_lo; startup_settle 293.9 mV at hot_lo, latched
   * - 7
     - M4 at 19 fingers
     - as 6; laid out with the size step's M4 two fingers short of M3, and a probe deck of the row's circuit on its extracted netlist
     - on the schematic the start-up bench reads 3.79 mV at ff in every mode but v, which latches after the 1 ms ramp; as laid out the row's circuit latches after every ramp from 0.3 ms
     - not run after extraction; on the schematic follow_hold reads 9.37 % at cold_lo
   * - 8
     - M4 at 19 fingers and CC of 10 mim_unit
     - sized and laid out; ``signoff run signoff/nervequad.toml``; probe deck of the row's circuit on the extracted netlist of attempt 7 with 4 mim_unit added from CM to X, ramps of 0.1 to 2 ms
     - met, 3.79 mV; the start-up bench 3.79 mV at ff in every mode and ramp; every probe ramp runs
     - f0_bp_vag/schematic 7.43 kHz at rc_high (7.72 as built); at ss, 0.4 V and 85 C bandpass_vag and bandpass_xccii end in the latch near VSS, so f0_bp_vag_ss_hot and peak_bp_xccii_ss_hot print no figure, although the row's circuit runs there from a ramp (17.0 mV)

Attempts 3 and 8 reach the running state at ff, and both lose rows where the design as built holds them: CC of 16 units takes x_loop_bandwidth under 100 kHz at 85 C and loses the start-up at hot_hi, ss and rc_low, and M4 two fingers short of M3 with CC of 10 units, which moves the X - Y offset of the open-X runs by -3.5 to -4.7 mV, loses the band-pass at rc_high and leaves the band-pass bench's solve in the latch at ss, 0.4 V, 85 C; CC of 10 units alone (attempt 1) keeps both. Which part of the skew moves the band-pass was not run apart. Attempts 5 to 7 move the balance at A that holds the latch at VDD, and lose the follow row at cold_lo before they hold the start-up after extraction. The row therefore stands unmet in ``signoff/pending`` with the figure of the design as built, and the filter at ff ends in the latch after ramps of 0.3 ms and longer. A hold that could pull Y some 60 mV under VO2 at VDD, about 120 nA with 0.1 V of gate drive, would remove the latch without the X loop; no such attempt was made.
