================================
nervequad sizer: bias block runs
================================

Written by studies/bias/block.tcl at commit ebd8ebf: 115 ngspice runs,
3 at a time, one thread each. The law and corner runs are of
netlist/bias.spice; the variants of section 3 are netlists written by
the study from it and are not part of the flow.

1. Law of the block
-------------------

Replica current of REP (12 fingers of the M1 unit), supply current,
VAG and the buffer's offset VAG - VAGR of the block, unloaded. Rise is
the replica current at 85 C over -40 C at the same supply.

.. list-table::
   :header-rows: 1

   * - Process
     - VDD (V)
     - REP -40 C (nA)
     - REP 27 C (nA)
     - REP 85 C (nA)
     - Rise
     - Idd -40 C (uA)
     - Idd 27 C (uA)
     - Idd 85 C (uA)
     - VAG -40 C (mV)
     - VAG 27 C (mV)
     - VAG 85 C (mV)
     - VAG - VAGR -40 C (mV)
     - VAG - VAGR 27 C (mV)
     - VAG - VAGR 85 C (mV)
   * - tt
     - 0.4
     - 17.37
     - 39.43
     - 54.45
     - 3.14
     - 0.501
     - 1.107
     - 1.092
     - 122.7
     - 210.2
     - 292.9
     - -0.8
     - -0.7
     - +1.9
   * - tt
     - 0.5
     - 18.44
     - 40.48
     - 55.75
     - 3.02
     - 0.638
     - 1.271
     - 1.211
     - 221.3
     - 309.4
     - 392.2
     - -0.5
     - -0.6
     - +2.1
   * - tt
     - 0.6
     - 18.89
     - 41.09
     - 56.71
     - 3.00
     - 0.739
     - 1.412
     - 1.320
     - 320.7
     - 409.0
     - 491.6
     - -0.5
     - -0.5
     - +2.2
   * - ss
     - 0.4
     - 13.89
     - 33.79
     - 37.03
     - 2.67
     - 0.306
     - 0.862
     - 0.597
     - 66.4
     - 152.3
     - 246.3
     - -1.4
     - -0.6
     - +3.1
   * - ss
     - 0.5
     - 15.99
     - 35.05
     - 38.39
     - 2.40
     - 0.494
     - 1.022
     - 0.672
     - 163.4
     - 251.3
     - 345.1
     - -0.5
     - -0.4
     - +3.3
   * - ss
     - 0.6
     - 16.47
     - 35.66
     - 39.30
     - 2.39
     - 0.586
     - 1.147
     - 0.739
     - 262.7
     - 350.8
     - 444.2
     - -0.4
     - -0.4
     - +3.3
   * - ff
     - 0.4
     - 20.47
     - 46.01
     - 75.03
     - 3.66
     - 0.672
     - 1.395
     - 1.813
     - 180.7
     - 267.8
     - 335.7
     - -0.9
     - -1.1
     - -1.6
   * - ff
     - 0.5
     - 21.35
     - 46.99
     - 76.34
     - 3.58
     - 0.810
     - 1.575
     - 1.989
     - 279.7
     - 367.3
     - 435.7
     - -0.6
     - -0.9
     - -1.1
   * - ff
     - 0.6
     - 21.80
     - 47.61
     - 77.32
     - 3.55
     - 0.925
     - 1.736
     - 2.153
     - 379.2
     - 466.9
     - 535.5
     - -0.6
     - -0.8
     - -0.8
   * - sf
     - 0.4
     - 11.86
     - 42.27
     - 65.38
     - 5.51
     - 0.153
     - 0.921
     - 1.160
     - 30.3
     - 103.6
     - 178.5
     - -1.9
     - -1.2
     - -2.3
   * - sf
     - 0.5
     - 19.07
     - 44.15
     - 67.53
     - 3.54
     - 0.515
     - 1.136
     - 1.319
     - 118.7
     - 202.6
     - 277.5
     - -0.6
     - -0.8
     - -2.0
   * - sf
     - 0.6
     - 19.69
     - 44.93
     - 68.78
     - 3.49
     - 0.627
     - 1.284
     - 1.453
     - 218.0
     - 302.1
     - 376.9
     - -0.4
     - -0.7
     - -1.9
   * - fs
     - 0.4
     - 16.59
     - 37.73
     - 50.99
     - 3.07
     - 0.602
     - 1.303
     - 1.215
     - 232.0
     - 317.4
     - 369.0
     - -1.4
     - -2.0
     - -7.6
   * - fs
     - 0.5
     - 18.29
     - 39.05
     - 52.26
     - 2.86
     - 0.776
     - 1.495
     - 1.311
     - 329.8
     - 417.1
     - 470.2
     - -0.7
     - -1.3
     - -5.9
   * - fs
     - 0.6
     - 18.73
     - 39.60
     - 53.05
     - 2.83
     - 0.887
     - 1.647
     - 1.402
     - 429.1
     - 516.8
     - 570.3
     - -0.6
     - -1.1
     - -5.5

2. Corners of the signed-off block
----------------------------------

Supply change over 0.4 to 0.6 V from the corner's own supply
(benches/bias.sp), VAG impedance at 10 kHz with the heavy load
(benches/vag_zout.sp) and the ring after a 50 nA step
(benches/vag_step.sp).

.. list-table::
   :header-rows: 1

   * - Corner
     - Idd (uA)
     - VAG (mV)
     - Change (%)
     - Zout (kohm)
     - Peak (kohm)
     - Ring, heavy (%)
     - Ring, light (%)
     - Ring (%)
   * - tt
     - 1.271
     - 309.4
     - -12.9
     - 3.68
     - 31.0
     - 22.8
     - 10.2
     - 22.8
   * - cold_lo
     - 0.501
     - 122.7
     - +47.4
     - 25.04
     - 61.9
     - 13.3
     - 0.0
     - 13.3
   * - cold_hi
     - 0.739
     - 320.7
     - -32.1
     - 7.37
     - 45.6
     - 24.6
     - 3.5
     - 24.6
   * - hot_lo
     - 1.092
     - 292.9
     - +20.9
     - 9.03
     - 35.7
     - 14.0
     - 0.0
     - 14.0
   * - hot_hi
     - 1.320
     - 491.6
     - -17.3
     - 5.43
     - 31.3
     - 19.1
     - 8.5
     - 19.1
   * - ss
     - 1.022
     - 251.3
     - -15.6
     - 5.53
     - 39.6
     - 24.6
     - 5.5
     - 24.6
   * - ff
     - 1.575
     - 367.3
     - -11.4
     - 2.82
     - 24.1
     - 19.7
     - 15.3
     - 19.7

3. Variants
-----------

stack_sink stacks MSINK as two series devices, stack_tail also MI.
cc2 has two CC units in place of one. Each keeps every other device
of the block.

stack_sink
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Idd (uA)
     - VAG (mV)
     - Change (%)
     - Zout (kohm)
     - Peak (kohm)
   * - tt
     - 0.775
     - 311.1
     - -10.8
     - 9.28
     - 67.5
   * - cold_lo
     - 0.318
     - 124.2
     - +38.2
     - 117.72
     - 126.9
   * - cold_hi
     - 0.440
     - 321.6
     - -27.6
     - 28.02
     - 107.6
   * - hot_lo
     - 0.628
     - 307.0
     - +16.7
     - 39.18
     - 65.2
   * - hot_hi
     - 0.732
     - 504.7
     - -14.3
     - 24.39
     - 59.7
   * - ss
     - 0.629
     - 253.3
     - -13.3
     - 15.19
     - 90.5
   * - ff
     - 0.952
     - 369.2
     - -9.4
     - 7.33
     - 47.2

stack_tail
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Idd (uA)
     - VAG (mV)
     - Change (%)
     - Zout (kohm)
     - Peak (kohm)
   * - tt
     - 0.428
     - 311.3
     - -7.7
     - 54.04
     - 118.1
   * - cold_lo
     - 0.185
     - 124.2
     - +25.6
     - 141.73
     - 181.5
   * - cold_hi
     - 0.233
     - 321.6
     - -20.4
     - 138.84
     - 157.0
   * - hot_lo
     - 0.351
     - 309.5
     - +11.2
     - 106.36
     - 107.0
   * - hot_hi
     - 0.390
     - 507.1
     - -10.1
     - 93.26
     - 94.8
   * - ss
     - 0.354
     - 253.6
     - -9.6
     - 123.17
     - 142.4
   * - ff
     - 0.519
     - 369.4
     - -6.7
     - 31.29
     - 82.1

cc2
~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Idd (uA)
     - VAG (mV)
     - Change (%)
     - Zout (kohm)
     - Peak (kohm)
     - Ring, heavy (%)
     - Ring, light (%)
     - Ring (%)
   * - tt
     - 1.271
     - 309.4
     - -12.9
     - 5.04
     - 25.1
     - 0.0
     - 4.3
     - 4.3
   * - cold_lo
     - 0.501
     - 122.7
     - +47.4
     - 34.43
     - 55.3
     - 1.5
     - 0.0
     - 1.9
   * - cold_hi
     - 0.739
     - 320.7
     - -32.1
     - 10.60
     - 35.5
     - 0.1
     - 0.0
     - 1.0
   * - hot_lo
     - 1.092
     - 292.9
     - +20.9
     - 11.39
     - 30.0
     - 0.0
     - 0.0
     - 0.0
   * - hot_hi
     - 1.320
     - 491.6
     - -17.3
     - 6.85
     - 25.9
     - 0.0
     - 1.9
     - 1.9
   * - ss
     - 1.022
     - 251.3
     - -15.6
     - 7.72
     - 30.9
     - 0.0
     - 0.0
     - 0.0
   * - ff
     - 1.575
     - 367.3
     - -11.4
     - 3.63
     - 20.5
     - 0.0
     - 10.2
     - 10.2

