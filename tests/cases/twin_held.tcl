# ----------------------------------------------------------------------------
# twin_held.tcl: a twin named as the cell that the instance holds
# ----------------------------------------------------------------------------
dict set design unit res {cell res_unit model sky130_fd_pr__res_xhigh_po_0p69 w 0.69 l 40.16}
dict set design cell filter ports {VDD VSS IN OUT}
dict set design cell filter twin core
dict set design cell filter instance XCORE {cell core nets {VDD VSS IN OUT}}
dict set design cell filter passive R1 {unit res units 2 a IN b OUT}
