=====================================
nervequad sizer: CCII sizing record
=====================================

1 Design
========

The current conveyor is the eight-transistor DTMOS CCII+ of "Realization of Universal Biquad Using Ultra Low Power DT-MOS Based CCII" (section III), with X fed back to M1 and Y driving M2. ``tclsh sizer/nq.tcl size`` sizes it from the targets of the default design and the gm/ID tables, and writes ``build/size/ccii.tcl``. The netlist and layout steps read only that file. The compensation from A to X is a MiM capacitor in series with an xhigh_po resistor, because a capacitor alone leaves the X loop unstable with the filter's R1 and C1 on X.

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

2 Sizing rules
==============

The sizer works in the order below. Every density is read from the tables at L = 2 um and VDS = 0.2 V, at tt and 27 C.

.. list-table::
   :header-rows: 1

   * - Step
     - Rule
   * - Input pair M1, M2
     - the density of the VAG replica (six fingers at 100 nA), 100 nA each
   * - Mirror M3, M4
     - VGS of 0.30 V at 100 nA
   * - Sink M6, M8
     - W6/W3 so that M6 sinks 1.3 times the 0.6 uA of the 100 kohm load when Y is 60 mV below VAG, with M1's current raised by exp(gm/ID x 60 mV)
   * - Source M5, M7
     - VSG of 0.25 V at the quiescent current of M6
   * - Compensation
     - 3 res_unit (about 0.38 Mohm) and 20 mim_unit (about 16 pF), chosen with the loop bench after extraction
   * - Loop
     - follow, step and loop benches on the schematic at tt, cold_lo, hot_lo and cold_hi; at most two iterations; cold_lo is left out of the follow test (section 5)

The second iteration grows M6 and M8 by 1.3 when the follow row misses on its low side, grows M5 and M7 when it misses on its high side, and cuts M6 back when Rx turns negative. The default design took the second iteration, because the first missed at hot_lo (58.5 %, low side).

3 Sizing result
===============

The run of ``tclsh sizer/nq.tcl size`` at commit 50b10f0 gave the devices below. Every finger is a 4 um by 2 um unit.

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
   * - Fingers
     - 6
     - 6
     - 11
     - 11
     - 13
     - 24
     - 13
     - 24

The predictions of that run are held against its own schematic benches below. The predictions come from the tables, the benches from ngspice on the schematic with the drawn junctions.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Predicted
     - Schematic bench
   * - Quiescent current
     - tt
     - 0.636 uA
     - 0.611 uA
   * - Rx
     - tt
     - 5.98 kohm
     - 5.12 kohm
   * - Rx
     - hot_lo
     - 6.92 kohm
     - 10.3 kohm
   * - Phase margin, R1 and C1 on X
     - tt
     - 53.4 deg
     - 55.7 deg
   * - Phase margin, R1 and C1 on X
     - hot_lo
     - 50.3 deg
     - 55.2 deg

The predicted Z output conductance is 184 nS at tt. The predicted mismatch sigma of the M5/M7 copy is 3.9 % and of M6/M8 1.6 %, against a target of 1.5 %. The predicted input offset sigma is 2.4 mV.

4 Results after extraction
==========================

``signoff run signoff/nervequad.toml`` on the layout of commit 50b10f0 gave the figures below, on the extracted netlist with the VAG stand-in of the benches.

.. list-table::
   :header-rows: 1

   * - Corner
     - Follow error
     - Quiescent current
     - Rx
     - Phase margin
     - Step overshoot
   * - tt
     - 4.44 %
     - 0.611 uA
     - 5.12 kohm
     - 53.5 deg
     - 13.2 %
   * - cold_lo
     - 8.95e6 %
     - 0.171 uA
     - 4.3e5 kohm, no working follower
     - not measured
     - 0.05 %
   * - cold_hi
     - 3.69 %
     - 0.579 uA
     - 4.22 kohm
     - 56.2 deg
     - 9.0 %
   * - hot_lo
     - 5.94 %
     - 0.636 uA
     - 10.3 kohm
     - 52.9 deg
     - 14.6 %
   * - hot_hi
     - 3.88 %
     - 0.738 uA
     - 8.46 kohm
     - 49.9 deg
     - 18.4 %
   * - ss
     - 5.57 %
     - 0.569 uA
     - 5.10 kohm
     - 54.0 deg
     - 12.4 %
   * - ff
     - 3.57 %
     - 0.658 uA
     - 6.37 kohm
     - 53.5 deg
     - 13.3 %
   * - rc_high
     - 4.44 %
     - 0.611 uA
     - 5.12 kohm
     - 58.0 deg
     - 6.5 %
   * - rc_low
     - 4.44 %
     - 0.611 uA
     - 5.12 kohm
     - 45.8 deg
     - 24.0 %

Over 30 mismatch samples at tt the offset Vx - Vy has its mean minus 3 sigma at -5.72 mV and its mean plus 3 sigma at +4.54 mV, so the stretch row of plus or minus 5 mV is missed at its low end. The CCII occupies 22,890 um2, of which the 20 MiM units take about 9,000 um2.

5 Open points
=============

The follow row misses at cold_lo, where the stand-in replica needs a VSG of 0.36 V for its 100 nA and VAG sits 46 mV above VSS. The record "nervequad sizer: headroom of the follow row" holds the analysis and three attempts, so the sizing loop leaves this corner out of its exit test while the row stays unmet. The copy mismatch of M5 to M8 needs a longer unit than the 2 um leaf cells, and the offset needs more area in M1 to M4. Both stand open in the pending list.
