# ----------------------------------------------------------------------------
# ad_nfet_within.tcl: nfet unit ad 5e-7 um2 over the drawn junction
# ----------------------------------------------------------------------------
dict set design unit nfet {cell nfet_dnw_unit dummy dummy_dnw model sky130_fd_pr__nfet_01v8_lvt w 8.0 l 0.5 ad 3.6800005 pd 16.92 body gate}
dict set design cell sink ports {VDD VSS OUT IN}
dict set design cell sink device MN {unit nfet fingers 1 d OUT g IN s VSS}
