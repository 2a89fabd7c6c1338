# ----------------------------------------------------------------------------
# ccii_latching.tcl: earlier CCII sizing that latches with X open
# ----------------------------------------------------------------------------
# Kept as a planted case for openx.sp. With X unloaded at tt, 0.4 V and
# 85 C this sizing has three DC solutions. No leaf cells are drawn for these
# units, so the cell names only satisfy the loader.

# ----------------------------------------------------------------------------
# Unit fingers
# ----------------------------------------------------------------------------
dict set design unit dtmos44 {cell dtmos44_unit  model sky130_fd_pr__pfet_01v8_lvt      w 4.0   l 4.0}
dict set design unit nrail82 {cell nrail82_unit  model sky130_fd_pr__nfet_01v8_lvt      w 8.0   l 2.0   body rail}
dict set design unit dtmos41 {cell dtmos41_unit  model sky130_fd_pr__pfet_01v8_lvt      w 4.0   l 1.0}
dict set design unit nfet42  {cell nfet42_unit   model sky130_fd_pr__nfet_01v8_lvt      w 4.0   l 2.0   body gate}
dict set design unit mim     {cell mim_unit      model sky130_fd_pr__cap_mim_m3_1       w 20.0  l 20.0}
dict set design unit res     {cell res_unit      model sky130_fd_pr__res_xhigh_po_0p69  w 0.69  l 40.16}

# ----------------------------------------------------------------------------
# CCII devices
# ----------------------------------------------------------------------------
dict set design cell ccii ports {VDD VSS X Y Z VAG}

#                          unit     fingers  drain  gate  source
dict set design cell ccii device M1 {unit dtmos44  fingers 24  d B  g X  s VDD}
dict set design cell ccii device M2 {unit dtmos44  fingers 24  d A  g Y  s VDD}
dict set design cell ccii device M3 {unit nrail82  fingers 40  d B  g B  s VSS}
dict set design cell ccii device M4 {unit nrail82  fingers 40  d A  g B  s VSS}
dict set design cell ccii device M5 {unit dtmos41  fingers 45  d X  g A  s VDD}
dict set design cell ccii device M6 {unit nfet42   fingers 70  d X  g B  s VSS}
dict set design cell ccii device M7 {unit dtmos41  fingers 45  d Z  g A  s VDD}
dict set design cell ccii device M8 {unit nfet42   fingers 70  d Z  g B  s VSS}
dict set design cell ccii passive RC {unit res units 3  a A  b CM}
dict set design cell ccii passive CC {unit mim units 20 a CM b X}

# ----------------------------------------------------------------------------
# VAG stand-in
# ----------------------------------------------------------------------------
dict set design law {unit dtmos44 fingers 8 current 2.12e-08 tc 0.02014}
