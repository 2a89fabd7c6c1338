# ----------------------------------------------------------------------------
# ccii_hand.tcl: the first hand sizing of the CCII, kept as a case
# ----------------------------------------------------------------------------
# Starting point is Table 1 of "Realization of Universal Biquad Using Ultra
# Low Power DT-MOS Based CCII" (section III), moved to SKY130 lvt devices at
# L = 2 um and counted in unit fingers. Currents are set by the VAG replica
# at 100 nA and a VSG near 0.25 V at tt.

# ----------------------------------------------------------------------------
# Unit fingers
# ----------------------------------------------------------------------------
dict set design unit dtmos {cell dtmos_unit  dummy dummy_p  model sky130_fd_pr__pfet_01v8_lvt  w 4.0  l 2.0}
dict set design unit nfet  {cell nfet_unit   dummy dummy_n  model sky130_fd_pr__nfet_01v8_lvt  w 4.0  l 2.0}
dict set design unit mim   {cell mim_unit    model sky130_fd_pr__cap_mim_m3_1   w 20.0  l 20.0}
dict set design unit res   {cell res_unit    model sky130_fd_pr__res_xhigh_po_0p69  w 0.69  l 40.16}

# The res_unit body is drawn 40 um long. Magic extracts it 0.08 um into
# each contact, so the schematic uses the extracted 40.16 um.

# ----------------------------------------------------------------------------
# CCII devices
# ----------------------------------------------------------------------------
# Ports X Y Z VDD VSS. A is the high-gain node, B the mirror diode node.
dict set design cell ccii ports {VDD VSS X Y Z}

#                          unit    fingers  drain  gate  source
dict set design cell ccii device M1 {unit dtmos  fingers  6  d B  g X  s VDD}
dict set design cell ccii device M2 {unit dtmos  fingers  6  d A  g Y  s VDD}
dict set design cell ccii device M3 {unit nfet   fingers 10  d B  g B  s VSS}
dict set design cell ccii device M4 {unit nfet   fingers 10  d A  g B  s VSS}
dict set design cell ccii device M5 {unit dtmos  fingers 11  d X  g A  s VDD}
dict set design cell ccii device M6 {unit nfet   fingers 20  d X  g B  s VSS}
dict set design cell ccii device M7 {unit dtmos  fingers 11  d Z  g A  s VDD}
dict set design cell ccii device M8 {unit nfet   fingers 20  d Z  g B  s VSS}

# Compensation from A to X. Miller capacitance alone leaves the X loop
# unstable with the filter's R1 and C1 on X, so a series resistor of a few
# times 1/gm5 is placed on the A side. About 0.63 Mohm and 8.1 pF.
#                          unit   units  from  to
dict set design cell ccii passive RC {unit res  units 5  a A   b CM}
dict set design cell ccii passive CC {unit mim  units 10  a CM  b X}
