# ----------------------------------------------------------------------------
# default.tcl: embedded default targets of the CCII
# ----------------------------------------------------------------------------
# The paper's Table 1 sizes ("Realization of Universal Biquad Using Ultra Low
# Power DT-MOS Based CCII", section III) were the starting point; the sizer
# now works from these targets and the gm/ID tables.

# ----------------------------------------------------------------------------
# Unit fingers
# ----------------------------------------------------------------------------
dict set design unit dtmos {cell dtmos_unit  dummy dummy_p  model sky130_fd_pr__pfet_01v8_lvt  w 4.0  l 2.0  ad 2.0   pd 9.0}
dict set design unit nfet  {cell nfet_unit   dummy dummy_n  model sky130_fd_pr__nfet_01v8_lvt  w 4.0  l 2.0  ad 1.84  pd 8.92}
dict set design unit mim   {cell mim_unit    model sky130_fd_pr__cap_mim_m3_1   w 20.0  l 20.0}
dict set design unit res   {cell res_unit    model sky130_fd_pr__res_xhigh_po_0p69  w 0.69  l 40.16}

# ad and pd give each source and drain of a finger as drawn, so that the
# schematic carries the junctions that the layout has. In a DTMOS finger the
# source junction is forward biased by VSG and feeds the gate net.
# The res_unit body is drawn 40 um long. Magic extracts it 0.08 um into
# each contact, so the schematic uses the extracted 40.16 um.

# ----------------------------------------------------------------------------
# CCII targets
# ----------------------------------------------------------------------------
# The replica values must equal the VAG stand-in of the benches (six fingers
# at 100 nA) until the bias block exists, so M1 and M2 run at its density.
dict set design target ccii {
    i_input          100e-9
    replica_current  100e-9
    replica_fingers  6
    vgs_mirror       0.30
    vsg_output       0.25
    load             0.6e-6
    swing            0.06
    sink_margin      1.3
    rc_units         3
    cc_units         20
    copy_sigma       0.015
    follow_limit     10
    ring_limit       0.5
    iterations       2
    loop_corners     {tt {tt 0.5 27} cold_lo {tt 0.4 -40} hot_lo {tt 0.4 85} cold_hi {tt 0.6 -40}}
    follow_excluded  {cold_lo}
}

# cold_lo is left out of the loop's follow test. Its analysis and three
# recorded attempts are in "nervequad sizer: headroom of the follow row".
# cold_hi joins the loop because Rx can turn negative at -40 C.
