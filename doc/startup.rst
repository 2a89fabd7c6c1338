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

The filter starts from supply ramps of 0.1 to 1 ms, those of the start-up bench. A 10 us ramp at ff and a 10 ms ramp at tt, hot_lo and ff leave it in a latch; the sign-off runs no other ramp. The hold acts only after a ramp from 0 V: a dip of the supply to 0.25 V at tt, or a drop to near 0 V for 0.2 ms at 0.4 V and 85 C, leaves the filter latched.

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

The figures below were printed by ``signoff sim signoff/nervequad.toml startup --schematic`` on the tree of commit 934e2fd, worst of both ramps. The release is counted from the end of the ramp.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settle, modes i to iv and vi (mV)
     - Settle, mode v (mV)
     - Release (ms)
   * - tt
     - 4.06
     - 4.1
     - 1.75 to 2.21
   * - cold_lo
     - 7.78
     - 122.7
     - 5.84 to 6.03
   * - cold_hi
     - 1.73
     - 47.4
     - 5.10 to 5.51
   * - hot_lo
     - 1.56
     - 1.6
     - 0.01 to 1.32
   * - hot_hi
     - 9.15
     - 9.1
     - 0.32 to 1.27
   * - ss
     - 0.12
     - 0.1
     - 2.80 to 3.20
   * - ff
     - 10.22
     - 10.2
     - 0.86 to 1.36
   * - rc_high
     - 4.46
     - 4.5
     - 2.34 to 2.81
   * - rc_low
     - 3.59
     - 3.6
     - 1.24 to 1.69

In every mode but v the filter reaches its operating point at every corner. The settle figure is then the final deviation of VO1, which is the CCII's X - Y offset plus VO2's own deviation. It misses at ff by 0.22 mV. Mode v settles at the warm corners and fails at -40 C (section 7). At tt the same figure from a second deck, the probe of section 5 with the release inside the CCII and every input tied to VAG, run without the kit's compatibility mode, was 4.05 mV from VO1, against 4.06 mV here, with VO2 0.88 mV in both.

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
   * - Final deviation at ff
     - VO1 ends 10.2 mV above VAG in every mode, the CCII's X - Y offset at ff plus VO2's 3.2 mV; the ideal pin gives the same
   * - Recovery from the rails (startup_recovery)
     - 308.9 mV at tt on the schematic (``signoff sim signoff/nervequad.toml startup --schematic --corner tt``): after the inputs were held at the rails the filter sits in its latch, because the latch remains a DC solution and the hold acts only after a supply ramp
   * - Supply current and VAG after the ramp
     - not measured against the running point yet
   * - Reference current at 85 C
     - the stack's gates and p-wells sit on IBN, and at 85 C their junctions to the stack's nodes at VSS draw part of the reference current; on the schematic at hot_hi the block's supply current falls from 1.320 to 1.186 uA, IBN from 150.2 to 146.2 mV and VAG rises from 491.6 to 495.4 mV (operating points with the stack's gates on IBN and on VSS), and the CCII's X loop bandwidth there falls from 211 to 133 kHz (``signoff sim ... loop --corner hot_hi --schematic`` at 7158ea9 and on this change), still over its 100 kHz; a stack biased from a diode of its own would cost a few nA in the running state
   * - Layout
     - RY is a part of the biquad, which is not laid out; MH, CP and the stack are in the bias block's layout
