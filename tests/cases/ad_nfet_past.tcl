# ----------------------------------------------------------------------------
# ad_nfet_past.tcl: nfet unit ad 2e-6 um2 over the drawn junction
# ----------------------------------------------------------------------------
dict set design unit nfet {cell nfet_dnw_unit dummy dummy_dnw model sky130_fd_pr__nfet_01v8_lvt w 8.0 l 0.5 ad 3.680002 pd 16.92 body gate}
dict set design cell sink ports {VDD VSS OUT IN}
dict set design cell sink device MN {unit nfet fingers 1 d OUT g IN s VSS}
