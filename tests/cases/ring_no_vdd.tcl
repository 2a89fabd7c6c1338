# ----------------------------------------------------------------------------
# ring_no_vdd.tcl: body-tied nfet in a cell that has no VDD net
# ----------------------------------------------------------------------------
dict set design unit nfet {cell nfet_dnw_unit dummy dummy_dnw model sky130_fd_pr__nfet_01v8_lvt w 8.0 l 0.5 body gate}
dict set design cell sink ports {VSS OUT IN}
dict set design cell sink device MN {unit nfet fingers 1 d OUT g IN s VSS}
