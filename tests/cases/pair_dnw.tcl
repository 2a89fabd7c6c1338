# ----------------------------------------------------------------------------
# pair_dnw.tcl: two body-tied nfets of two columns each, and a DTMOS pfet
# ----------------------------------------------------------------------------
dict set design unit dtmos   {cell dtmos_unit    dummy dummy_p   model sky130_fd_pr__pfet_01v8_lvt w 4.0 l 2.0 ad 2.0 pd 9.0}
dict set design unit nfet_dt {cell nfet_dnw_unit dummy dummy_dnw model sky130_fd_pr__nfet_01v8_lvt w 8.0 l 0.5 ad 3.68 pd 16.92 body gate}
dict set design cell pair ports {VDD VSS OUT IN VAG}
dict set design cell pair device MP {unit dtmos   fingers 2  d OUT g VAG s VDD}
dict set design cell pair device MA {unit nfet_dt fingers 12 d OUT g IN  s VSS}
dict set design cell pair device MB {unit nfet_dt fingers 11 d IN  g IN  s VSS}
