# ----------------------------------------------------------------------------
# body_pin_no_b.tcl: nfet with its body on a pin, no b
# ----------------------------------------------------------------------------
dict set design unit dtmos   {cell dtmos_unit dummy dummy_p model sky130_fd_pr__pfet_01v8_lvt w 4.0 l 2.0}
dict set design unit nfet_db {cell nfet_dnw_b_unit dummy dummy_dnw_b model sky130_fd_pr__nfet_01v8_lvt w 8.0 l 0.5 body pin}
dict set design cell pair ports {VDD VSS OUT IN}
dict set design cell pair device MP {unit dtmos fingers 2 d OUT g IN s VDD}
dict set design cell pair device MN {unit nfet_db fingers 1 d OUT g IN s VSS}
