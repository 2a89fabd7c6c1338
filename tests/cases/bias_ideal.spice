* bias_ideal schematic
* ----------------------------------------------------------------------------
* bias_ideal.spice: VAG from an ideal source, for stub benches
* ----------------------------------------------------------------------------
* VAG sits 185.741 mV below VDD, where the replica of bias_standin.spice
* puts it at tt, 0.5 V and 27 C, so that the stub benches need no kit model.

.subckt bias VDD VSS VAG HOLD
Vsg  VDD VAG  185.741m
.ends bias
