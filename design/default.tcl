# ----------------------------------------------------------------------------
# default.tcl: embedded default targets of the CCII
# ----------------------------------------------------------------------------
# The paper's Table 1 sizes ("Realization of Universal Biquad Using Ultra Low
# Power DT-MOS Based CCII", section III) were the first starting point; the
# sizer now works from these targets and the gm/ID tables.

# ----------------------------------------------------------------------------
# Unit fingers
# ----------------------------------------------------------------------------
dict set design unit dtmos    {cell dtmos_unit     dummy dummy_p     model sky130_fd_pr__pfet_01v8_lvt  w 4.0  l 2.0  ad 2.0   pd 9.0}
dict set design unit dtmos_l1 {cell dtmos_l1_unit  dummy dummy_p_l1  model sky130_fd_pr__pfet_01v8_lvt  w 8.0  l 1.0  ad 4.0   pd 17.0}
dict set design unit nfet_dt  {cell nfet_dnw_unit  dummy dummy_dnw   model sky130_fd_pr__nfet_01v8_lvt  w 8.0  l 0.5  ad 3.68  pd 16.92  body gate}
dict set design unit nfet_db  {cell nfet_dnw_b_unit  dummy dummy_dnw_b  model sky130_fd_pr__nfet_01v8_lvt  w 8.0  l 0.5  ad 3.68  pd 16.92  body pin}
dict set design unit nfet     {cell nfet_unit      dummy dummy_n     model sky130_fd_pr__nfet_01v8_lvt  w 8.0  l 0.5  ad 3.68  pd 16.92}
dict set design unit dtmos_s  {cell dtmos_s_unit   dummy dummy_p_s   model sky130_fd_pr__pfet_01v8_lvt  w 8.0  l 0.35 ad 4.0   pd 17.0}
dict set design unit mim      {cell mim_unit       model sky130_fd_pr__cap_mim_m3_1   w 20.0  l 20.0}
dict set design unit res      {cell res_unit       model sky130_fd_pr__res_xhigh_po_0p69  w 0.69  l 40.16}

# ad and pd give each source and drain of a finger as drawn, so that the
# schematic carries the junctions that the layout has. In a DTMOS finger the
# source junction is forward biased by VSG and feeds the gate net.
# The nfet_db unit is nfet_dt with its p-well tap on a pin of its own, B.
# The nfet unit has its body in the substrate, and its leaf ties the
# substrate tap to S, so the tiler places it only with its source on VSS.
# The res_unit body is drawn 40 um long. Magic extracts it 0.08 um into
# each contact, so the schematic uses the extracted 40.16 um.

# ----------------------------------------------------------------------------
# CCII targets
# ----------------------------------------------------------------------------
# The bias law is that of the VAG stand-in: a replica current of
# bias_current at 27 C that rises 4 times from -40 to 85 C. The follow
# limit is in %, the ring, step and ramp limits in mV.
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
    vb_cold          0.266
    load             100e3
    sink_margin      1.95
    vsg_output       0.183
    swing            0.06
    rc_units         4
    cc_units         6
    filter_res_units 10
    filter_cap_units 6
    body_res_units   1
    follow_limit     10
    ring_limit       0.5
    step_limit       0.5
    open_gain_min    0.9
    ramp_limit       20
    iterations       2
    loop_corners     {tt {tt 0.5 27} cold_lo {tt 0.4 -40} hot_lo {tt 0.4 85} hot_hi {tt 0.6 85}}
    follow_excluded  {}
}

# The input unit sets VAG through the replica, so the replica, M1, M2 and the
# keep-alive devices M9 and M10 share it. M3, M4, M6 and M8 are nfets with
# body tied to gate in deep n-wells; at 0.4 V and -40 C only they carry the
# sink current at a VB that leaves M1 its VSD. M6 and M8 take their gates
# from BF, behind RF with CF to VSS, and their bodies from BB, behind RB:
# with the gates on B the path from X through M1, B and M6 back to X is
# positive feedback that oscillates once M6 sinks the follow row's load.
# The body current at 85 C crosses RB alone, so BF carries none.

# ----------------------------------------------------------------------------
# Biquad targets
# ----------------------------------------------------------------------------
# R is tried at each whole number of res_unit in r_units, each with the C
# that puts f0 on target at tt. r_min keeps R1 no lighter than the follow
# row's load. The 3 sigma VO2 offset is held to three quarters of the
# 40 mV latch guard of the band-pass bench, so that the largest of 20
# mismatch samples (about 2 sigma) stays near half of it.
dict set design target biquad {
    f0                 10e3
    r_units            {2 3 4 5 6}
    r_min              100e3
    offset_max         0.03
    bias_area          20000
    routing_area       15000
    bandpass_corners   {tt cold_lo hot_hi}
    quiet_corners      {hot_hi {tt 0.6 85} ff_hi {ff 0.6 27}}
    quiet_limit        1
    predict_tolerance  10
    hold_units         4
}


# ----------------------------------------------------------------------------
# Bias targets
# ----------------------------------------------------------------------------
# The replica REP closes the reference's PTAT loop against MA through the
# resistor R, so VAGR follows the same device as M1 and M2. The resistor
# is the largest of r_units whose replica current as simulated still
# meets the CCII's law at the choice corner; the current with the kit's
# tc is quoted beside it. The buffer copies VAGR
# to VAG on its own current, drawn from IBN by MI. An nfet unit keeps its
# body on VSS, so its source must be VSS.
#
# The bodies of MSINK draw forward junction current from DA, which at 85 C
# puts VAG 12 mV above VAGR. MLEAK draws two thirds as much from DB. Its
# drains sit on a net of their own, LK, because Magic extracts a finger
# with drain and source on one net without its source junction. RL holds
# LK at VSS; left floating, it stalls the operating point at ss and -40 C.
# More MLEAK fingers slow DB and the VAG loop rings more.
#
# RV puts a zero of its own into the VAG loop's output pole on CVAG, which
# keeps the loop's margin with the filter on VAG at ss, 0.4 V and 85 C.
#
# The power-on release pins the CCII's Y in the biquad to VAG through MH
# while POR stands above VAG. CP carries POR up with a supply ramp and the
# stack MP1 to MP6 on IBN drains it once the reference runs, so that the
# hold outlasts a 1 ms ramp at 85 C. The size step takes the fewest CP
# units that hold hold_min after VAG is up at the hold corner and let go
# within release_max of the ramp's end at the release corner.
dict set design target bias {
    replica         REP
    resistor        R
    r_units         {26 28 30 32 34 36}
    choice_corner   {tt 0.4 -40}
    startup_corner  {ss 0.4 -40}
    hot_corner      {tt 0.6 85}
    hot_total       4.2
    hand_ground     {VDD VSS IBN P2 NR Y SX POR PS1 PS2 PS3 PS4 PS5 HOLD}
    hand_tolerance  20
    startup_limit   5
    zout_fraction   0.02
    device {
        REP    {unit dtmos     fingers 12   d VAGR  g VAGR  s VDD}
        MA     {unit dtmos     fingers 36   d P2    g VAGR  s NR}
        MB     {unit dtmos_l1  fingers 48   d IBN   g VAGR  s P2}
        MD     {unit nfet_dt   fingers 2    d IBN   g IBN   s VSS}
        MS     {unit nfet_dt   fingers 4    d Y     g IBN   s VSS}
        MR     {unit nfet      fingers 10   d Y     g IBN   s VSS}
        MC     {unit nfet_dt   fingers 48   d VAGR  g IBN   s Y}
        MU     {unit nfet_dt   fingers 1    d VAGR  g SX    s VSS}
        MK     {unit nfet_dt   fingers 1    d SX    g IBN   s VSS}
        MI     {unit nfet_dt   fingers 3    d IB    g IBN   s VSS}
        MBIAS  {unit dtmos     fingers 2    d IB    g IB    s VDD}
        MTAIL  {unit dtmos     fingers 10   d S     g IB    s VDD}
        MIA    {unit dtmos_s   fingers 6    d DA    g VAGR  s S}
        MIB    {unit dtmos_s   fingers 6    d DB    g VAG   s S}
        MLA    {unit nfet_dt   fingers 8    d DA    g DA    s VSS}
        MLB    {unit nfet_dt   fingers 8    d DB    g DB    s VSS}
        MCA    {unit nfet_dt   fingers 8    d PA    g DA    s VSS}
        MCB    {unit nfet_dt   fingers 8    d N     g DB    s VSS}
        MPD    {unit dtmos_l1  fingers 3    d PA    g PA    s VDD}
        MPN    {unit dtmos_l1  fingers 3    d N     g PA    s VDD}
        MOUT   {unit dtmos_l1  fingers 36   d VAG   g N     s VDD}
        MSINK  {unit nfet_dt   fingers 144  d VAG   g DA    s VSS}
        MLEAK  {unit nfet_dt   fingers 48   d LK    g DB    s VSS}
        MH     {unit nfet_dt   fingers 4    d HOLD  g POR   s VAG}
        MP1    {unit nfet_dt   fingers 1    d POR   g IBN   s PS1}
        MP2    {unit nfet_dt   fingers 1    d PS1   g IBN   s PS2}
        MP3    {unit nfet_dt   fingers 1    d PS2   g IBN   s PS3}
        MP4    {unit nfet_dt   fingers 1    d PS3   g IBN   s PS4}
        MP5    {unit nfet_dt   fingers 1    d PS4   g IBN   s PS5}
        MP6    {unit nfet_dt   fingers 1    d PS5   g IBN   s VSS}
    }
    passive {
        R      {unit res  a VDD  b NR}
        CU     {unit mim  units 1   a SX   b VDD}
        RZ     {unit res  units 16  a N    b CM}
        CC     {unit mim  units 1   a CM   b VAG}
        RL     {unit res  units 1   a LK   b VSS}
        RV     {unit res  units 4   a VAG  b VC}
        CVAG   {unit mim  units 10  a VC   b VSS}
        CP     {unit mim  a POR  b VDD}
    }
    release         CP
    release_units   {14 16 18 20}
    hold_corner     {tt 0.4 85}
    release_corner  {tt 0.4 -40}
    release_ramp    1e-3
    hold_min        0.8e-3
    release_max     6.5e-3
}
