* startup_xccii_standin schematic
* ----------------------------------------------------------------------------
* startup_xccii_standin.spice: stand-in bias and biquad_xccii of sources
* ----------------------------------------------------------------------------
* VAG sits 185.741 mV below VDD. VO1 and VO2 stand off VAG by o1f and o2f
* mV in the run of the 0.3 ms ramp and by o1s and o2s mV in that of the
* 1 ms ramp; VO1 takes k1 mV more for 0.1 ms from tk after the end of the
* ramp. The header gives all seven.

.subckt bias VDD VSS VAG HOLD
Vsg  VDD  VAG  185.741m
Rh   HOLD VSS  1g
.ends bias

.subckt biquad_xccii VDD VSS VAG V1 V2 V3 VO1 VO2 X AP HOLD
B1  VO1 VSS V = v(VAG) + 1e-3*({tramp} > 0.5e-3 ? {o1s} : {o1f}) + 1e-3*{k1}*((time > {tramp}+{tk}) && (time < {tramp}+{tk}+0.1e-3) ? 1 : 0)
B2  VO2 VSS V = v(VAG) + 1e-3*({tramp} > 0.5e-3 ? {o2s} : {o2f})
Rx  X   VSS 1g
R1  V1  VSS 1g
R2  V2  VSS 1g
R3  V3  VSS 1g
Rap AP  VSS 1g
.ends biquad_xccii
