# ----------------------------------------------------------------------------
# ccii_repair.tcl: hand sizing of the repaired CCII, kept as a case
# ----------------------------------------------------------------------------
# The sizing found by hand for the follow-row repair. M3, M4, M6 and M8 are
# nfets with body tied to gate, each in its own deep n-well. M9 and M10 feed
# a keep-alive current from VAG into B and A.

# ----------------------------------------------------------------------------
# Unit fingers
# ----------------------------------------------------------------------------
dict set design unit dtmos    {cell dtmos_unit     dummy dummy_p     model sky130_fd_pr__pfet_01v8_lvt  w 4.0  l 2.0  ad 2.0   pd 9.0}
dict set design unit dtmos_l1 {cell dtmos_l1_unit  dummy dummy_p_l1  model sky130_fd_pr__pfet_01v8_lvt  w 8.0  l 1.0  ad 4.0   pd 17.0}
dict set design unit nfet_dt  {cell nfet_dnw_unit  dummy dummy_dnw   model sky130_fd_pr__nfet_01v8_lvt  w 8.0  l 0.5  ad 3.68  pd 16.92  body gate}
dict set design unit mim      {cell mim_unit       model sky130_fd_pr__cap_mim_m3_1   w 20.0  l 20.0}
dict set design unit res      {cell res_unit       model sky130_fd_pr__res_xhigh_po_0p69  w 0.69  l 40.16}

# ----------------------------------------------------------------------------
# CCII devices
# ----------------------------------------------------------------------------
dict set design cell ccii ports {VDD VSS X Y Z VAG}

#                           unit      fingers  drain  gate  source
dict set design cell ccii device M1  {unit dtmos    fingers 36  d B  g X    s VDD}
dict set design cell ccii device M2  {unit dtmos    fingers 36  d A  g Y    s VDD}
dict set design cell ccii device M3  {unit nfet_dt  fingers 21  d B  g B    s VSS}
dict set design cell ccii device M4  {unit nfet_dt  fingers 21  d A  g B    s VSS}
dict set design cell ccii device M5  {unit dtmos_l1 fingers 30  d X  g A    s VDD}
dict set design cell ccii device M6  {unit nfet_dt  fingers 63  d X  g B    s VSS}
dict set design cell ccii device M7  {unit dtmos_l1 fingers 30  d Z  g A    s VDD}
dict set design cell ccii device M8  {unit nfet_dt  fingers 63  d Z  g B    s VSS}
dict set design cell ccii device M9  {unit dtmos    fingers 4   d B  g VAG  s VDD}
dict set design cell ccii device M10 {unit dtmos    fingers 4   d A  g VAG  s VDD}
dict set design cell ccii passive RC {unit res units 4  a A  b CM}
dict set design cell ccii passive CC {unit mim units 16 a CM b X}

# ----------------------------------------------------------------------------
# VAG stand-in
# ----------------------------------------------------------------------------
dict set design law {unit dtmos fingers 12 current 3.57e-08 tc 0.01109}
