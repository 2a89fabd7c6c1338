=============================================
nervequad sizer: headroom of the follow row
=============================================

1 Design point
==============

The CCII runs its input pair from VSG = VDD - VAG, and VAG is set by a DTMOS replica of M1. Until the bias block exists, the follow bench makes VAG from kit DTMOS fingers of the unit size (W = 4 um, L = 2 um), as many as M1 has, fed by an ideal sink of 100 nA. The stand-in fingers carry the same drawn source and drain junctions as the fingers of M1, so the replica copies M1. The follow row (follow_err, at most 10 %) is the row that gives way at 0.4 V and -40 C (cold_lo). This record holds its analysis and three attempts at cold_lo, as asked by the design review ("nervequad sizer: design review", finding R3).

The CCII analysed is the sizing result written by ``make size`` on 2026-12-24. Its schematic carries the drawn source and drain junctions of every finger, and its compensation is 3 xhigh_po units and 20 MiM units. The finger counts are listed below.

.. list-table::
   :header-rows: 1

   * - Device
     - M1
     - M2
     - M3
     - M4
     - M5
     - M6
     - M7
     - M8
   * - Fingers (4 um by 2 um)
     - 6
     - 6
     - 11
     - 11
     - 13
     - 24
     - 13
     - 24

The figures of this record come from two runs, both made on 2026-12-24 on a machine of 8 cores with 8 workers. They are listed below.

.. list-table::
   :header-rows: 1

   * - Command
     - Record it writes
     - Content
   * - ``tclsh sizer/nq.tcl feasibility``
     - "nervequad sizer: feasibility map of the follow row"
     - lowest holding supply at every process corner and temperature
   * - ``tclsh sizer/nq.tcl headroom``
     - "nervequad sizer: headroom runs of the follow row"
     - replica windows from the tables, and the follow bench and the supply scan for the as-built design and every attempt

The second record is generated and is not edited by hand. Its cases are named base, ptat, mirror, window, body, fingers_12 and fingers_24 (section 3 of that record), and those names are used below.

2 Headroom conditions
=====================

The headroom targets of the architecture ("nervequad sizer: architecture", section 3.3) reduce, at cold_lo, to the two conditions below. UT is 20 mV at -40 C.

.. list-table::
   :header-rows: 1

   * - Condition
     - Reason
   * - VAG - VSS = VDD - VSG(replica) of at least 4 UT + 60 mV
     - M6 must sink the 0.6 uA of the load at Vy = -60 mV
   * - VDD - VGS(M3) of at least 4 UT
     - M1 must stay saturated

VDD - VAG of at least 4 UT + 60 mV is a condition on VSG(replica) alone and does not depend on the supply. Together with the first condition it sets a window for the replica VSG at every temperature. The 4 UT terms are targets, not limits, so the table estimates of the feasibility map are also given without them.

3 Feasibility map
=================

The feasibility map ("nervequad sizer: feasibility map of the follow row", section 1) gives the lowest supply that holds the row at every process corner and temperature. At tt it gives 0.525 V at -40 C, 0.450 V at 27 C and 0.350 V at 85 C. The table estimates at tt and -40 C are 0.496 V with the margins and 0.415 V without them, and the sink condition binds.

At -40 C the row holds from 0.500 V at ff, from 0.525 V at tt and ss, and from 0.550 V at sf and fs. At 27 C every process corner holds from 0.475 V or lower. At 85 C tt and ff hold from 0.350 V, and ss, sf and fs hold at no supply up to 0.6 V, although ss reads 9.31 % at 0.4 V.

On the earlier CCII netlist, whose fingers had no drawn junctions, X ran away from Y at -40 C at every supply. The as-built design now holds the row at -40 C from 0.525 V, and cold_hi holds at 3.68 % ("nervequad sizer: headroom runs of the follow row", sections 4 and 5). What remains at cold_lo is a shortage of headroom.

4 Analysis
==========

4.1 Headroom at cold_lo
-----------------------

At tt and -40 C the tables give the replica a VSG of 355 mV for 100 nA on six fingers, and M3 a VGS of 372 mV ("nervequad sizer: feasibility map of the follow row", section 1). At 0.4 V this leaves M1 a VSD of 28 mV against the 80 mV of 4 UT. VAG sits 45 mV above VSS by the tables and 46.4 mV in simulation ("nervequad sizer: headroom runs of the follow row", section 4), against the 140 mV that M6 needs to sink the load. Both conditions miss, and the follow bench reads 8.95e6 % with Rx of 4.3e5 kohm, because X no longer moves with Y.

4.2 Replica windows over temperature
------------------------------------

The windows of the replica VSG at 0.4 V are 140 to 260 mV at -40 C and 183 to 217 mV at 85 C. For the six replica fingers the tables turn them into 0.031 to 4.6 nA at -40 C and 176 to 365 nA at 85 C ("nervequad sizer: headroom runs of the follow row", section 2). A bias law that meets both windows must therefore raise the replica current by a factor of at least 38.2 from -40 to 85 C. A PTAT law gives 1.54.

The factor holds at any replica width, because the windows fix the density and not the current. The absolute current is set by the duty of the replica. VAG can sink no more than the replica current ("nervequad sizer: architecture", section 6), and the follow load draws 0.6 uA at Vy = -60 mV, so the replica must carry at least 0.6 uA at -40 C. A law that rises by 38.2 then gives the replica at least 22.9 uA at 85 C. The ceiling for the bias, the CCII and the filter together is 5 uA ("nervequad sizer: architecture", section 7). No bias law therefore opens both windows within 5 uA at 0.4 V.

The mirror condition adds a limit of its own. At -40 C M3 keeps VGS at 320 mV (VDD - 4 UT) only up to 14.4 nA on its 11 fingers, about a seventh of the current that M1 and M2 carry as built ("nervequad sizer: headroom runs of the follow row", section 2).

5 Attempts at cold_lo
=====================

5.1 Steeper bias law
--------------------

The stand-in current was changed to emulate three laws (cases ptat, mirror and window). PTAT gives 77.7 nA at -40 C and 119 nA at 85 C. The mirror law gives 14.4 nA at -40 C, at which VGS(M3) equals VDD - 4 UT. The window law gives 4.6 nA at -40 C, the top of the -40 C window. The mirror and window laws keep 100 nA at 27 and 85 C.

The figures are those of "nervequad sizer: headroom runs of the follow row" (sections 4 and 5). The window law lifts VAG at cold_lo to 141.1 mV and so opens the sink condition, but it leaves the CCII 8.63 nA of supply current, and Rx rises to 1.99e4 kohm. Its error at cold_lo is 1.3e6 %, against 1.8e6 % for the mirror law and 2.71e6 % for PTAT. The mirror and window laws also lose cold_hi, because the current at -40 C serves both supplies. At cold_hi the error is 1.73e3 % under the mirror law and 3.21e3 % under the window law, and the supply scan at tt and -40 C finds no holding supply up to 0.6 V for either. PTAT keeps cold_hi at 3.01 %, against 3.68 % as built, and its supply scan holds from 0.500 V, one step below the 0.525 V of the as-built design. Under PTAT the hot_lo error rises from 5.94 to 9.01 %.

5.2 nfet with gate and body tied
--------------------------------

M3, M4, M6 and M8 were given body = gate (case body). This attempt gives by far the lowest error at cold_lo, 301 % with Rx of 22.8 kohm and 0.417 uA of supply current. The hot_lo error rises to 9.33 %, close to the limit.

The tt and cold_hi runs and the supply scan at tt and -40 C have no solution. The tt and cold_hi operating points were reached only after ngspice's fallback from gmin stepping to source stepping. The supply scan needed the same fallback at 4 operating points, and at the first of them source stepping failed as well. The project's log check counts such a run as failed, so no figure of them is used ("nervequad sizer: headroom runs of the follow row", sections 4 and 5). The variant would also need a deep n-well around an isolated p-well for each device ("nervequad sizer: architecture", section 3.4). The body of every nfet therefore stays tied to VSS.

5.3 Lower replica and input-pair density
----------------------------------------

M1, M2 and the replica were given 12 and then 24 fingers at the same 100 nA (cases fingers_12 and fingers_24). Each doubling lifts VAG at cold_lo by about 23 mV (46.4, 69.7 and 92.0 mV), which leaves 48 mV of the sink condition open at 24 fingers. M3 is not changed, so the mirror condition stays as built. The cold_lo error falls to 1e6 % and then 1.15e5 %, while the hot_lo error rises to 7.15 and then 7.91 %. The supply scans of fingers_12 and fingers_24 both hold from 0.500 V, one step below the 0.525 V of the as-built design ("nervequad sizer: headroom runs of the follow row", sections 4 and 5).

6 Result
========

The follow row stays unmet at cold_lo. The as-built design reads 8.95e6 % there against the limit of 10 %. The best figure of the three attempts is 301 %, with the nfet body tied to the gate, a variant whose tt and cold_hi operating points have no solution. With the nfet body at VSS the best figure is 1.15e5 %, with M1, M2 and the replica at 24 fingers. At tt and -40 C the as-built design holds the row from 0.525 V, and the ptat, fingers_12 and fingers_24 cases hold it from 0.500 V.

A bias law alone cannot close the row, because the window factor of 38.2 costs more than 5 uA. The mirror and window laws also starve the CCII at -40 C and lose cold_hi. With the replica copying M1, the PTAT law holds cold_hi at 3.01 %, and a lower current at -40 C no longer loses cold_hi in itself. PTAT still leaves cold_lo at 2.71e6 % and brings the hot_lo error to 9.01 %. A fix must give M1 its 4 UT and M6 its 140 mV at cold_lo without lowering the -40 C current below what cold_hi needs (100 and 77.7 nA hold there, 14.4 nA does not). That calls for a lower VGS(M3) and a lower replica VSG at the same current.
