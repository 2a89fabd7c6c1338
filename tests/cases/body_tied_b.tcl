# ----------------------------------------------------------------------------
# body_tied_b.tcl: nfet with its body on the gate, b given
# ----------------------------------------------------------------------------
dict set design unit dtmos   {cell dtmos_unit dummy dummy_p model sky130_fd_pr__pfet_01v8_lvt w 4.0 l 2.0}
dict set design unit nfet_dt {cell nfet_dnw_unit dummy dummy_dnw model sky130_fd_pr__nfet_01v8_lvt w 8.0 l 0.5 body gate}
dict set design cell pair ports {VDD VSS OUT IN}
dict set design cell pair device MP {unit dtmos fingers 2 d OUT g IN s VDD}
dict set design cell pair device MN {unit nfet_dt fingers 1 d OUT g IN s VSS b NB}
