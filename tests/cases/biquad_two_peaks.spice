* biquad_two_peaks schematic
* ----------------------------------------------------------------------------
* biquad_two_peaks.spice: stand-in bias and biquad_xccii, two VO1 peaks
* ----------------------------------------------------------------------------
* VO1 - VAG is the sum of two parallel RLC tanks of 1 kohm, each fed a
* current of (V3 - VAG) a / 1 kohm, so tank k peaks at fk with a gain of ak
* and a quality factor qk. The header gives f1 q1 a1 f2 q2 a2. The inner
* nodes that bandpass_run.sp reads sit on dividers clear of its latch
* signatures.

.subckt bias VDD VSS VAG HOLD
Vsg   VDD  VAG  185.741m
Rvagr VDD  vagr 1meg
Rvagl vagr VSS  1meg
Rp2   p2   VSS  1meg
Rnr   nr   VSS  1meg
Ribn  ibn  VSS  1meg
Ry    y    VSS  1meg
Rsx   sx   VSS  1meg
Rib   ib   VSS  1meg
Rs    s    VSS  1meg
Rda   da   VSS  1meg
Rdb   db   VSS  1meg
Rpa   pa   VSS  1meg
Rn    n    VSS  1meg
Rcm   cm   VSS  1meg
.ends bias

.subckt stub_core VDD VSS
Ra1 VDD a   1meg
Ra2 a   VSS 1meg
Rb1 VDD b   1meg
Rb2 b   VSS 1meg
Rc1 VDD cm  1meg
Rc2 cm  VSS 1meg
.ends stub_core

.subckt biquad_xccii VDD VSS VAG V1 V2 V3 VO1 VO2 X AP HOLD
XCCII VDD VSS stub_core
G1  VAG T1  V3 VAG {a1 / 1k}
R1  T1  VAG 1k
L1  T1  VAG {1k / (6.283185307 * f1 * q1)}
C1  T1  VAG {q1 / (6.283185307 * f1 * 1k)}
G2  VAG T2  V3 VAG {a2 / 1k}
R2  T2  VAG 1k
L2  T2  VAG {1k / (6.283185307 * f2 * q2)}
C2  T2  VAG {q2 / (6.283185307 * f2 * 1k)}
Bvo VO1 VAG V = v(T1, VAG) + v(T2, VAG)
Rvo2 VO2  VAG 1meg
Rx   X    VAG 1meg
Rap  AP   VAG 1meg
Rh   HOLD VAG 1meg
.ends biquad_xccii
