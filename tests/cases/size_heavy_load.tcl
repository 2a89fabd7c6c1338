# ----------------------------------------------------------------------------
# size_heavy_load.tcl: load that needs more M6 fingers than the tool allows
# ----------------------------------------------------------------------------
dict set design unit dtmos {cell dtmos_unit  dummy dummy_p  model sky130_fd_pr__pfet_01v8_lvt  w 4.0  l 2.0}
dict set design unit nfet  {cell nfet_unit   dummy dummy_n  model sky130_fd_pr__nfet_01v8_lvt  w 4.0  l 2.0}
dict set design unit mim   {cell mim_unit    model sky130_fd_pr__cap_mim_m3_1   w 20.0  l 20.0}
dict set design unit res   {cell res_unit    model sky130_fd_pr__res_xhigh_po_0p69  w 0.69  l 40.16}


dict set design target ccii {
    i_input          100e-9
    replica_current  100e-9
    replica_fingers  6
    vgs_mirror       0.30
    vsg_output       0.25
    load             60e-6
    swing            0.06
    sink_margin      1.3
    rc_units         5
    cc_units         10
    copy_sigma       0.015
    follow_limit     10
    ring_limit       0.5
    iterations       2
    loop_corners     {tt {tt 0.5 27} cold_lo {tt 0.4 -40} hot_lo {tt 0.4 85}}
    follow_excluded  {}
}
