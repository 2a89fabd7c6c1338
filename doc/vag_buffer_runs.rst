================================
nervequad sizer: VAG buffer runs
================================

This record was written by ``tclsh studies/bias/buffer.tcl`` on commit 9b8cc0c and is not edited by hand. The runs are on the schematic in ``studies/bias/buffer.sp`` and stay outside CI. Every figure below is from the run folders ``build/runs/vag_buffer/CORNER/LOAD/BENCH`` of that command, those of section 3.4 from ``build/runs/vag_buffer/variants``.

1 Design
========

The buffer drives VAG from the replica node VAGR, whose output resistance is in the Mohm range. It is a two-stage amplifier in unity feedback that runs on its own current. A DTMOS pfet pair (MA at VAGR, MB at VAG) shares a tail MTAIL, mirrored from MBIAS, which carries the current IB that the reference draws out of the IB pin. The pair works into the nfet diodes MLA and MLB. The A current reaches the high-gain node N through MCA and the pfet mirror MPD and MPN, and the B current through MCB, so N rises as VAG rises above VAGR. N drives the output pfet MOUT. The output sink MSINK mirrors MLA, so the sink current also rises with VAG and the output pushes and pulls with the gm of both devices from one quiescent current. RZ and CC from N to VAG set the dominant pole (Miller compensation with a zero), and CVAG decouples VAG for noise.

The groups of ``vag_buffer_core`` are listed below. Every finger is its own instance, and every transistor has its body tied to its gate (DTMOS pfets in their own n-well, nfets in their own deep n-well).

.. list-table::
   :header-rows: 1

   * - Group
     - Device
     - Fingers
     - Role
   * - MBIAS
     - pfet_01v8_lvt, W 4 L 2, DTMOS
     - 2
     - bias diode, IB out of the pin
   * - MTAIL
     - pfet_01v8_lvt, W 4 L 2, DTMOS
     - 10
     - tail of the pair
   * - MA
     - pfet_01v8_lvt, W 8 L 0.35, DTMOS
     - 6
     - input, VAGR side
   * - MB
     - pfet_01v8_lvt, W 8 L 0.35, DTMOS
     - 6
     - input, VAG side (SENSE)
   * - MLA
     - nfet_01v8_lvt, W 8 L 0.5, body at gate
     - 8
     - diode load of MA
   * - MLB
     - nfet_01v8_lvt, W 8 L 0.5, body at gate
     - 8
     - diode load of MB
   * - MCA
     - nfet_01v8_lvt, W 8 L 0.5, body at gate
     - 8
     - copy of the A current to PA
   * - MPD
     - pfet_01v8_lvt, W 8 L 1, DTMOS
     - 3
     - pfet diode at PA
   * - MPN
     - pfet_01v8_lvt, W 8 L 1, DTMOS
     - 3
     - copy of the A current into N
   * - MCB
     - nfet_01v8_lvt, W 8 L 0.5, body at gate
     - 8
     - copy of the B current out of N
   * - MOUT
     - pfet_01v8_lvt, W 8 L 1, DTMOS
     - 36
     - output pfet, gate at N
   * - MSINK
     - nfet_01v8_lvt, W 8 L 0.5, body at gate
     - 144
     - output sink, copy of MLA
   * - MLEAK
     - nfet_01v8_lvt, W 8 L 0.5, body at gate
     - 72
     - leak dummies on DB, drain and source at VSS
   * - RZ
     - res_unit
     - 16
     - compensation resistor, N to CM
   * - CC
     - mim_unit
     - 1
     - compensation capacitor, CM to VAG
   * - CVAG
     - mim_unit
     - 10
     - VAG decoupling to VSS

The pair uses a DTMOS finger of W 8 um and L 0.35 um, which no leaf cell holds yet, because with the dtmos_l1 unit the pair runs so close to the replica's VSG that the tail loses its headroom at cold_lo (section 3.4). The nfet fingers are the nfet_dt unit, whose forward-biased body junctions leak at 85 C. MSINK therefore draws current out of DA (section 3.1), and the dummies of MLEAK, with two junctions a finger, draw the same out of DB so that the offset at hot stays small (section 3.4). The boxes of the leaf cells in ``cells/`` add up to 20001 um2 for all groups, with the pair counted as dtmos_l1_unit, before wells, spacing and routing.

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - VDD
     - supply, 0.4 to 0.6 V
   * - VSS
     - ground and substrate
   * - VAGR
     - replica node, gate and well of MA
   * - VAG
     - analog ground output, gate and well of MB
   * - IB
     - bias current drawn out of the pin by the reference (25 nA)

``vag_buffer`` ties SENSE of ``vag_buffer_core`` to VAG; the loop bench opens the loop there.

2 Testbenches
=============

Each bench runs the buffer with a replica of 12 DTMOS fingers of the M1 unit fed by 35.7 nA exp(0.01109 (T - 27 C)), as in the VAG stand-in of the other benches, and an ideal sink of 25 nA from the IB pin that stands in for the reference. Both sinks are ideal current sources that turn off below a few tens of mV, so that a supply ramp from 0 is meaningful. The supply current counts the buffer alone, IB included.

The loads on VAG besides the buffer's own MiM are listed below. The heavy load stands for the inputs tied to VAG in the biquad (C1 and C2 of 33.29 pF each, and R2 to VO2, which sits within 30 mV of VAG), with margin on both. The reverse load draws the same current out of VAG.

.. list-table::
   :header-rows: 1

   * - Load
     - Capacitance
     - Resistance
     - Return
   * - light
     - 2 pF
     - none
     - 
   * - heavy
     - 70 pF
     - 250 kohm
     - VAGR + 50 mV
   * - reverse
     - 70 pF
     - 250 kohm
     - VAGR - 50 mV

The benches are listed below. Light and heavy loads run on all four and the reverse load on zout and loop.

.. list-table::
   :header-rows: 1

   * - Bench
     - Stimulus
     - Figures
   * - zout
     - 1 A AC into VAG
     - operating point, offset VAG - VAGR, supply current, abs(Z) at 100 Hz and 10 kHz and its peak
   * - loop
     - loop opened at the gate of MB by 1 GH and 1 F
     - loop gain at 1 Hz and 10 kHz, crossover, phase margin
   * - kick
     - 0.2 uA for 1 us into VAG at 100 us
     - peak deviation, settling to 10 % of the peak, peak-to-peak from 1 to 1.5 ms
   * - startup
     - VDD ramp from 0 in 100 us
     - VAG, VAGR and supply current at 3 ms, time of the last excursion of more than 5 % from the final VAG

The limits are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
   * - abs(Z) of VAG at 10 kHz
     - below 10.13 kohm, 2 % of the filter's R (506.7 kohm)
   * - offset VAG - VAGR
     - within 5.0 mV
   * - phase margin
     - at least 30.0 deg
   * - kick, late peak-to-peak
     - below 10.0 uV
   * - start-up, final VAG
     - within 5.0 % and 5.0 mV of the zout operating point
   * - supply current
     - about 1 uA (target)

3 Results
=========

3.1 Operating point and output impedance
----------------------------------------

The operating point and abs(Z) of VAG at 10 kHz at every corner are listed below, for the light, heavy and reverse loads (L, H and R). Corners after ff are crossings outside the specification's corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - T (C)
     - VAGR (mV)
     - Offset L (mV)
     - Offset H (mV)
     - Offset R (mV)
     - Supply L (uA)
     - Supply H (uA)
     - abs(Z) L (kohm)
     - abs(Z) H (kohm)
     - abs(Z) R (kohm)
   * - tt
     - tt
     - 0.5
     - 27
     - 314.3
     - -0.75
     - -0.40
     - -1.03
     - 1.335
     - 1.139
     - 2.63
     - 3.16
     - 2.28
   * - cold_lo
     - tt
     - 0.4
     - -40
     - 124.2
     - -1.27
     - -0.42
     - -2.01
     - 0.973
     - 0.780
     - 5.52
     - 6.60
     - 4.91
   * - cold_hi
     - tt
     - 0.6
     - -40
     - 324.2
     - -0.56
     - -0.28
     - -0.79
     - 1.202
     - 1.005
     - 2.26
     - 2.76
     - 1.93
   * - hot_lo
     - tt
     - 0.4
     - 85
     - 282.7
     - -2.22
     - -1.02
     - -3.04
     - 1.024
     - 0.831
     - 7.14
     - 9.53
     - 5.79
   * - hot_hi
     - tt
     - 0.6
     - 85
     - 482.7
     - -1.95
     - -1.08
     - -2.57
     - 1.118
     - 0.924
     - 5.29
     - 6.90
     - 4.36
   * - ss
     - ss
     - 0.5
     - 27
     - 251.1
     - -0.73
     - -0.36
     - -1.03
     - 1.206
     - 1.010
     - 3.09
     - 3.77
     - 2.65
   * - ff
     - ff
     - 0.5
     - 27
     - 377.5
     - -0.99
     - -0.61
     - -1.31
     - 1.469
     - 1.273
     - 2.49
     - 2.97
     - 2.16
   * - ss_cold_lo
     - ss
     - 0.4
     - -40
     - 62.3
     - -3.60
     - 0.70
     - -8.33
     - 0.529
     - 0.362
     - 27.20
     - 24.67
     - 29.33
   * - ff_hot_lo
     - ff
     - 0.4
     - 85
     - 340.6
     - -4.87
     - -2.80
     - -6.19
     - 1.339
     - 1.152
     - 8.96
     - 11.48
     - 7.15
   * - ff_hot_hi
     - ff
     - 0.6
     - 85
     - 540.6
     - -4.13
     - -2.67
     - -5.10
     - 1.457
     - 1.268
     - 6.45
     - 8.22
     - 5.22

The supply current with the reverse load includes the 0.2 uA that the load draws through MOUT. The internal operating point with the light load is listed below. The headroom of the tail is VDD - S, and the leak out of DA is the current of MA that the channel of MLA does not carry, most of it into the body junctions of MSINK.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail (nA)
     - MSINK (uA)
     - VDD - S (mV)
     - N (mV)
     - IB pin (mV)
     - Leak out of DA (nA)
   * - tt
     - 116.0
     - 1.076
     - 124
     - 272
     - 263
     - 1.0
   * - cold_lo
     - 97.8
     - 0.767
     - 67
     - 78
     - 56
     - 0.1
   * - cold_hi
     - 105.8
     - 0.965
     - 91
     - 270
     - 256
     - 0.0
   * - hot_lo
     - 125.5
     - 0.784
     - 157
     - 273
     - 252
     - 21.2
   * - hot_hi
     - 127.2
     - 0.867
     - 177
     - 469
     - 452
     - 21.4
   * - ss
     - 110.2
     - 0.965
     - 105
     - 213
     - 201
     - 1.6
   * - ff
     - 122.5
     - 1.190
     - 146
     - 332
     - 326
     - 0.5
   * - ss_cold_lo
     - 60.3
     - 0.409
     - 61
     - 36
     - 10
     - 0.1
   * - ff_hot_lo
     - 142.0
     - 1.049
     - 181
     - 321
     - 313
     - 15.7
   * - ff_hot_hi
     - 143.7
     - 1.154
     - 203
     - 516
     - 513
     - 15.9

The low-frequency impedance and the peak of abs(Z), which lies near the crossover, are listed below for the light and heavy loads.

.. list-table::
   :header-rows: 1

   * - Corner
     - abs(Z) at 100 Hz, L (kohm)
     - Peak, L (kohm)
     - abs(Z) at 100 Hz, H (kohm)
     - Peak, H (kohm)
   * - tt
     - 1.54
     - 50.7
     - 1.85
     - 31.2
   * - cold_lo
     - 4.00
     - 48.8
     - 4.45
     - 30.2
   * - cold_hi
     - 1.28
     - 50.3
     - 1.55
     - 30.0
   * - hot_lo
     - 4.96
     - 61.9
     - 6.84
     - 37.1
   * - hot_hi
     - 3.68
     - 61.8
     - 4.94
     - 36.7
   * - ss
     - 1.66
     - 53.6
     - 1.99
     - 34.9
   * - ff
     - 1.74
     - 46.6
     - 2.10
     - 26.8
   * - ss_cold_lo
     - 24.89
     - 63.3
     - 18.04
     - 47.6
   * - ff_hot_lo
     - 8.41
     - 39.3
     - 10.89
     - 22.3
   * - ff_hot_hi
     - 6.02
     - 38.7
     - 7.75
     - 21.8

3.2 Stability
-------------

The loop bench and the kick bench give the figures below. The loop gain at 10 kHz is what lowers abs(Z) there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Load
     - Gain at 1 Hz (dB)
     - Gain at 10 kHz (dB)
     - Crossover (kHz)
     - Margin (deg)
     - Kick peak (mV)
     - Settling (us)
     - Late p-p (uV)
   * - tt
     - light
     - 52.6
     - 21.5
     - 133.6
     - 69.2
     - 5.71
     - 4.3
     - 0.0014
   * - tt
     - heavy
     - 40.0
     - 19.8
     - 78.4
     - 41.5
     - 2.20
     - 11.8
     - 9.5e-05
   * - tt
     - reverse
     - 42.5
     - 20.3
     - 90.3
     - 41.6
     - not run
     - 
     - 
   * - cold_lo
     - light
     - 45.3
     - 18.8
     - 96.5
     - 76.7
     - 6.61
     - 3.5
     - 0.0026
   * - cold_lo
     - heavy
     - 32.5
     - 16.3
     - 53.7
     - 53.0
     - 2.29
     - 10.3
     - 0.0002
   * - cold_lo
     - reverse
     - 33.7
     - 16.8
     - 63.0
     - 55.7
     - not run
     - 
     - 
   * - cold_hi
     - light
     - 55.5
     - 22.5
     - 154.1
     - 66.8
     - 5.41
     - 4.2
     - 0.0014
   * - cold_hi
     - heavy
     - 41.8
     - 20.8
     - 85.9
     - 39.9
     - 2.17
     - 11.1
     - 0.00012
   * - cold_hi
     - reverse
     - 44.6
     - 21.4
     - 101.1
     - 39.5
     - not run
     - 
     - 
   * - hot_lo
     - light
     - 40.4
     - 18.3
     - 88.7
     - 72.4
     - 8.30
     - 4.1
     - 0.00016
   * - hot_lo
     - heavy
     - 28.1
     - 14.9
     - 45.9
     - 52.1
     - 2.39
     - 12.1
     - 4.2e-05
   * - hot_lo
     - reverse
     - 32.1
     - 16.2
     - 55.7
     - 50.4
     - not run
     - 
     - 
   * - hot_hi
     - light
     - 42.7
     - 19.9
     - 106.7
     - 68.2
     - 7.64
     - 3.8
     - 0.00072
   * - hot_hi
     - heavy
     - 30.9
     - 16.9
     - 55.6
     - 46.4
     - 2.35
     - 10.6
     - 0.00021
   * - hot_hi
     - reverse
     - 34.5
     - 18.0
     - 66.5
     - 44.7
     - not run
     - 
     - 
   * - ss
     - light
     - 53.9
     - 20.4
     - 112.3
     - 69.6
     - 6.28
     - 4.5
     - 0.00049
   * - ss
     - heavy
     - 39.8
     - 18.6
     - 67.9
     - 41.5
     - 2.26
     - 13.4
     - 0.00013
   * - ss
     - reverse
     - 42.4
     - 19.1
     - 79.0
     - 42.1
     - not run
     - 
     - 
   * - ff
     - light
     - 47.1
     - 22.5
     - 157.6
     - 68.7
     - 5.18
     - 4.0
     - 0.0057
   * - ff
     - heavy
     - 37.6
     - 20.7
     - 88.9
     - 43.1
     - 2.13
     - 10.2
     - 0.01
   * - ff
     - reverse
     - 39.8
     - 21.2
     - 101.5
     - 42.5
     - not run
     - 
     - 
   * - ss_cold_lo
     - light
     - 27.8
     - 12.1
     - 41.2
     - 79.7
     - 10.19
     - 5.2
     - 0.0021
   * - ss_cold_lo
     - heavy
     - 19.4
     - 8.3
     - 23.7
     - 65.4
     - 2.47
     - 18.5
     - 0.00088
   * - ss_cold_lo
     - reverse
     - 14.1
     - 6.3
     - 21.7
     - 83.2
     - not run
     - 
     - 
   * - ff_hot_lo
     - light
     - 23.7
     - 17.6
     - 98.9
     - 81.8
     - 5.85
     - 3.4
     - 0.0002
   * - ff_hot_lo
     - heavy
     - 17.9
     - 13.4
     - 52.4
     - 69.5
     - 2.22
     - 8.4
     - 6.6e-05
   * - ff_hot_lo
     - reverse
     - 21.3
     - 15.3
     - 62.2
     - 64.5
     - not run
     - 
     - 
   * - ff_hot_hi
     - light
     - 25.8
     - 19.4
     - 120.9
     - 76.3
     - 5.36
     - 3.2
     - 0.00027
   * - ff_hot_hi
     - heavy
     - 20.5
     - 15.7
     - 65.7
     - 61.4
     - 2.17
     - 7.7
     - 7.4e-05
   * - ff_hot_hi
     - reverse
     - 23.6
     - 17.3
     - 76.7
     - 57.1
     - not run
     - 
     - 

3.3 Start-up
------------

The start-up bench ramps VDD from 0 to the corner's supply in 100 us with the light and heavy loads. The running point is the operating point of the zout bench with the same load.

.. list-table::
   :header-rows: 1

   * - Corner
     - Load
     - VAG at 3 ms (mV)
     - Running point (mV)
     - Difference (mV)
     - Difference (%)
     - Settled at (us)
     - P-p 2.5 to 3 ms (uV)
     - Supply at 3 ms (uA)
   * - tt
     - light
     - 313.5
     - 313.5
     - 0.00
     - 0.00
     - 97
     - 0.0044
     - 1.335
   * - tt
     - heavy
     - 313.9
     - 313.9
     - 0.00
     - 0.00
     - 97
     - 0.0061
     - 1.139
   * - cold_lo
     - light
     - 122.9
     - 122.9
     - 0.00
     - 0.00
     - 99
     - 0.0058
     - 0.973
   * - cold_lo
     - heavy
     - 123.8
     - 123.8
     - 0.00
     - 0.00
     - 101
     - 0.0057
     - 0.780
   * - cold_hi
     - light
     - 323.6
     - 323.6
     - 0.00
     - 0.00
     - 97
     - 0.012
     - 1.202
   * - cold_hi
     - heavy
     - 323.9
     - 323.9
     - 0.00
     - 0.00
     - 98
     - 0.0051
     - 1.005
   * - hot_lo
     - light
     - 280.5
     - 280.5
     - 0.00
     - 0.00
     - 97
     - 0.0015
     - 1.024
   * - hot_lo
     - heavy
     - 281.7
     - 281.7
     - 0.00
     - 0.00
     - 97
     - 0.00075
     - 0.831
   * - hot_hi
     - light
     - 480.7
     - 480.7
     - 0.00
     - 0.00
     - 96
     - 0.0072
     - 1.118
   * - hot_hi
     - heavy
     - 481.6
     - 481.6
     - 0.00
     - 0.00
     - 96
     - 0.0011
     - 0.924
   * - ss
     - light
     - 250.4
     - 250.4
     - 0.00
     - 0.00
     - 98
     - 0.0083
     - 1.206
   * - ss
     - heavy
     - 250.7
     - 250.7
     - 0.00
     - 0.00
     - 98
     - 0.0024
     - 1.010
   * - ff
     - light
     - 376.5
     - 376.5
     - 0.00
     - 0.00
     - 96
     - 0.0066
     - 1.469
   * - ff
     - heavy
     - 376.9
     - 376.9
     - 0.00
     - 0.00
     - 96
     - 0.00033
     - 1.273
   * - ss_cold_lo
     - light
     - 58.7
     - 58.7
     - 0.00
     - 0.00
     - 119
     - 0.0038
     - 0.529
   * - ss_cold_lo
     - heavy
     - 63.0
     - 63.0
     - -0.00
     - -0.00
     - 142
     - 0.0018
     - 0.362
   * - ff_hot_lo
     - light
     - 335.7
     - 335.7
     - 0.00
     - 0.00
     - 96
     - 0.0017
     - 1.339
   * - ff_hot_lo
     - heavy
     - 337.8
     - 337.8
     - 0.00
     - 0.00
     - 97
     - 0.00013
     - 1.152
   * - ff_hot_hi
     - light
     - 536.4
     - 536.4
     - 0.00
     - 0.00
     - 96
     - 0.0014
     - 1.457
   * - ff_hot_hi
     - heavy
     - 537.9
     - 537.9
     - 0.00
     - 0.00
     - 96
     - 0.00034
     - 1.268

3.4 Variants
------------

Two variants of the netlist run on the zout bench with the light load. no_leak drops MLEAK, and pair_l1 replaces the pair by 32 fingers a side of the dtmos_l1 unit. Their figures are listed below beside those of the design.

.. list-table::
   :header-rows: 1

   * - Variant
     - Corner
     - Offset (mV)
     - VDD - S (mV)
     - Supply (uA)
     - abs(Z) (kohm)
     - Variant offset (mV)
     - Variant VDD - S (mV)
     - Variant supply (uA)
     - Variant abs(Z) (kohm)
   * - no_leak
     - hot_lo
     - -2.22
     - 157
     - 1.024
     - 7.14
     - 11.91
     - 151
     - 1.192
     - 5.47
   * - no_leak
     - hot_hi
     - -1.95
     - 177
     - 1.118
     - 5.29
     - 11.93
     - 171
     - 1.304
     - 4.07
   * - pair_l1
     - cold_lo
     - -1.27
     - 67
     - 0.973
     - 5.52
     - -0.78
     - 33
     - 0.727
     - 5.90
   * - pair_l1
     - tt
     - -0.75
     - 124
     - 1.335
     - 2.63
     - -0.64
     - 59
     - 1.112
     - 3.09

4 Hand calculation
==================

At tt with the light load, abs(Z) of VAG at 10 kHz is worked out by hand from the operating point that ngspice prints for one finger of each group (gm, gmbs, gds, cgg, cbb, cgb, capbs and capbd), times the finger count. Each transistor is taken as gm (vg - vs) + gmbs (vb - vs) + gds (vd - vs), with cgg + cbb + 2 cgb from its gate and well to ground, capbs from its well to its source and capbd from its drain to its well. RZ and CC take the passive table's units (126.685 kohm and 812.045 fF), CVAG the same MiM unit, and VDD, VSS, IB and VAGR are AC ground. The nodal equations of that model are solved for 1 A into VAG.

The sums that set the result are listed below.

.. list-table::
   :header-rows: 1

   * - Group
     - Quantity
     - Value (uS)
   * - MB
     - pair, VAG side (gm + gmbs)
     - 1.81
   * - MLA
     - diode load of MA (gm + gmbs)
     - 1.9
   * - MSINK
     - output sink (gm + gmbs)
     - 36.2
   * - MOUT
     - output pfet (gm + gmbs)
     - 29.1
   * - MPN
     - into N, gds
     - 0.0411
   * - MCB
     - out of N, gds
     - 0.0322
   * - MTAIL
     - tail, gds
     - 0.146

In the model, S follows VAG by 0.436 rather than one half, because the pair's own gds and the tail's gds load S, and N moves 13.45 times VAG. The output admittance is then the sink's gm times the A share of the pair current, plus the output pfet's gm times the gain to N, less what the Miller branch returns.

The hand calculation gives 2.493 kohm against 2.631 kohm from the AC run, -5.3 %.

5 Open points
=============

The figures below miss the limits of section 2.

- abs(Z) at 10 kHz is 27.20 kohm at ss_cold_lo with the light load
- abs(Z) at 10 kHz is 24.67 kohm at ss_cold_lo with the heavy load
- abs(Z) at 10 kHz is 29.33 kohm at ss_cold_lo with the reverse load
- offset is -8.33 mV at ss_cold_lo with the reverse load
- abs(Z) at 10 kHz is 11.48 kohm at ff_hot_lo with the heavy load
- offset is -6.19 mV at ff_hot_lo with the reverse load
- offset is -5.10 mV at ff_hot_hi with the reverse load

The supply current with the light load exceeds 1 uA at tt, cold_hi, hot_lo, hot_hi, ss, ff, ff_hot_lo, ff_hot_hi, with the most at ff (1.469 uA). It follows IB through the mirror ratios and the DIBL of the mirrors, and it falls at 85 C, where the body leak of MSINK takes part of the current of MA. A lower IB trades it against abs(Z) at hot_lo with the heavy load, the binding case.

The IB pin sits at VDD less the VSG of MBIAS, 56 mV at cold_lo and 10 mV at ss_cold_lo, where the stand-in sink no longer carries its current (section 3.1). The reference's output device needs that headroom, or MBIAS needs more fingers. VAGR carries only the gates and wells of MA.

Not run: the passive corners rc_high and rc_low, mismatch (the pair of 6 fingers at L = 0.35 um is the offset risk), extraction, the well and deep n-well junctions that the schematic does not model, the reference itself and the buffer inside the biquad. The pair's unit needs a leaf cell. The leaf area of section 1 alone fills the 20,000 um2 that "nervequad sizer: architecture" (section 7) gives the whole bias block, and the 216 nfet fingers of MSINK and MLEAK take half of it.

