# ----------------------------------------------------------------------------
# size_unreachable.tcl: mirror VGS target above the top of the tables
# ----------------------------------------------------------------------------
dict set design unit dtmos    {cell dtmos_unit     dummy dummy_p     model sky130_fd_pr__pfet_01v8_lvt  w 4.0  l 2.0  ad 2.0   pd 9.0}
dict set design unit dtmos_l1 {cell dtmos_l1_unit  dummy dummy_p_l1  model sky130_fd_pr__pfet_01v8_lvt  w 8.0  l 1.0  ad 4.0   pd 17.0}
dict set design unit nfet_dt  {cell nfet_dnw_unit  dummy dummy_dnw   model sky130_fd_pr__nfet_01v8_lvt  w 8.0  l 0.5  ad 3.68  pd 16.92  body gate}
dict set design unit nfet_db  {cell nfet_dnw_b_unit  dummy dummy_dnw_b  model sky130_fd_pr__nfet_01v8_lvt  w 8.0  l 0.5  ad 3.68  pd 16.92  body pin}
dict set design unit mim      {cell mim_unit       model sky130_fd_pr__cap_mim_m3_1   w 20.0  l 20.0}
dict set design unit res      {cell res_unit       model sky130_fd_pr__res_xhigh_po_0p69  w 0.69  l 40.16}

dict set design target ccii {
    input_unit       dtmos
    mirror_unit      nfet_dt
    output_unit      dtmos_l1
    sink_unit        nfet_db
    bias_current     35.7e-9
    bias_tc          0.01109
    cold_vdd         0.4
    cold_temp        -40
    vag_cold         0.122
    input_ratio      3
    keepalive_ratio  0.11
    vb_cold          0.9
    load             100e3
    sink_margin      1.95
    vsg_output       0.183
    swing            0.06
    rc_units         4
    cc_units         16
    filter_res_units 10
    filter_cap_units 12
    body_res_units   1
    follow_limit     10
    ring_limit       0.5
    step_limit       0.5
    open_gain_min    0.9
    ramp_limit       0.02
    iterations       2
    loop_corners     {tt {tt 0.5 27} cold_lo {tt 0.4 -40} hot_lo {tt 0.4 85} hot_hi {tt 0.6 85}}
    follow_excluded  {}
}
