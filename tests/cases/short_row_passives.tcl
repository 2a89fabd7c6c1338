# ----------------------------------------------------------------------------
# short_row_passives.tcl: n row shorter than a resistor unit, with R and C
# ----------------------------------------------------------------------------
dict set design cell short ports {VDD VSS OUT IN}
dict set design cell short device MP {unit dtmos fingers 1 d OUT g IN s VDD}
dict set design cell short device MN {unit nfet_dt fingers 1 d OUT g IN s VSS}
dict set design cell short passive R {unit res units 2 a OUT b IN}
dict set design cell short passive C {unit mim units 1 a OUT b VSS}
