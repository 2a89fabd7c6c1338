* vag_buffer schematic
* ----------------------------------------------------------------------------
* buffer.sp: VAG buffer from the replica node VAGR
* ----------------------------------------------------------------------------

* SENSE is the gate of MB. vag_buffer ties it to VAG; the loop bench opens
* the loop there.
.subckt vag_buffer_core VDD VSS VAGR VAG SENSE IB

* bias diode, IB drawn out of the pin
XMBIAS_0 IB IB VDD IB sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMBIAS_1 IB IB VDD IB sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9

* tail
XMTAIL_0 S IB VDD IB sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMTAIL_1 S IB VDD IB sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMTAIL_2 S IB VDD IB sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMTAIL_3 S IB VDD IB sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMTAIL_4 S IB VDD IB sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMTAIL_5 S IB VDD IB sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMTAIL_6 S IB VDD IB sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMTAIL_7 S IB VDD IB sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMTAIL_8 S IB VDD IB sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMTAIL_9 S IB VDD IB sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9

* Input pair, VAGR side. DTMOS at L = 0.35, a unit the cells do not hold
* yet, because at L = 1 the pair leaves the tail less than 2 UT at cold_lo.
XMA_0 DA VAGR S VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 AD=4 AS=4 PD=17 PS=17
XMA_1 DA VAGR S VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 AD=4 AS=4 PD=17 PS=17
XMA_2 DA VAGR S VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 AD=4 AS=4 PD=17 PS=17
XMA_3 DA VAGR S VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 AD=4 AS=4 PD=17 PS=17
XMA_4 DA VAGR S VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 AD=4 AS=4 PD=17 PS=17
XMA_5 DA VAGR S VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 AD=4 AS=4 PD=17 PS=17

* input pair, VAG side
XMB_0 DB SENSE S SENSE sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 AD=4 AS=4 PD=17 PS=17
XMB_1 DB SENSE S SENSE sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 AD=4 AS=4 PD=17 PS=17
XMB_2 DB SENSE S SENSE sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 AD=4 AS=4 PD=17 PS=17
XMB_3 DB SENSE S SENSE sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 AD=4 AS=4 PD=17 PS=17
XMB_4 DB SENSE S SENSE sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 AD=4 AS=4 PD=17 PS=17
XMB_5 DB SENSE S SENSE sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 AD=4 AS=4 PD=17 PS=17

* loads of the pair
XMLA_0 DA DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLA_1 DA DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLA_2 DA DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLA_3 DA DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLA_4 DA DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLA_5 DA DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLA_6 DA DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLA_7 DA DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLB_0 DB DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLB_1 DB DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLB_2 DB DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLB_3 DB DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLB_4 DB DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLB_5 DB DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLB_6 DB DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLB_7 DB DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92

* copy of the A current to PA
XMCA_0 PA DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMCA_1 PA DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMCA_2 PA DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMCA_3 PA DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMCA_4 PA DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMCA_5 PA DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMCA_6 PA DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMCA_7 PA DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92

* pfet mirror PA to N
XMPD_0 PA PA VDD PA sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMPD_1 PA PA VDD PA sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMPD_2 PA PA VDD PA sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMPN_0 N PA VDD PA sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMPN_1 N PA VDD PA sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMPN_2 N PA VDD PA sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17

* copy of the B current to N
XMCB_0 N DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMCB_1 N DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMCB_2 N DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMCB_3 N DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMCB_4 N DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMCB_5 N DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMCB_6 N DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMCB_7 N DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92

* output pfet
XMOUT_0 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMOUT_1 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMOUT_2 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMOUT_3 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMOUT_4 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMOUT_5 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMOUT_6 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMOUT_7 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMOUT_8 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMOUT_9 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMOUT_10 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMOUT_11 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMOUT_12 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMOUT_13 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMOUT_14 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMOUT_15 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMOUT_16 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMOUT_17 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMOUT_18 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMOUT_19 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMOUT_20 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMOUT_21 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMOUT_22 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMOUT_23 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMOUT_24 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMOUT_25 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMOUT_26 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMOUT_27 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMOUT_28 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMOUT_29 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMOUT_30 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMOUT_31 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMOUT_32 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMOUT_33 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMOUT_34 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMOUT_35 VAG N VDD N sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17

* output sink, copies DA
XMSINK_0 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_1 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_2 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_3 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_4 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_5 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_6 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_7 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_8 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_9 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_10 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_11 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_12 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_13 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_14 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_15 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_16 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_17 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_18 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_19 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_20 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_21 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_22 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_23 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_24 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_25 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_26 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_27 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_28 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_29 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_30 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_31 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_32 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_33 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_34 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_35 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_36 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_37 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_38 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_39 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_40 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_41 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_42 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_43 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_44 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_45 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_46 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_47 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_48 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_49 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_50 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_51 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_52 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_53 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_54 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_55 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_56 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_57 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_58 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_59 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_60 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_61 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_62 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_63 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_64 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_65 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_66 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_67 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_68 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_69 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_70 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_71 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_72 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_73 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_74 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_75 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_76 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_77 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_78 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_79 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_80 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_81 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_82 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_83 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_84 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_85 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_86 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_87 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_88 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_89 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_90 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_91 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_92 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_93 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_94 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_95 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_96 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_97 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_98 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_99 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_100 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_101 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_102 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_103 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_104 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_105 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_106 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_107 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_108 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_109 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_110 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_111 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_112 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_113 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_114 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_115 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_116 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_117 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_118 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_119 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_120 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_121 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_122 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_123 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_124 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_125 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_126 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_127 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_128 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_129 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_130 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_131 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_132 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_133 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_134 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_135 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_136 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_137 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_138 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_139 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_140 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_141 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_142 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMSINK_143 VAG DA VSS DA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92

* Leak dummies on DB, drain and source at VSS. At 85 C the body junctions
* of MSINK draw about 20 nA out of DA, which would leave 12 mV of offset;
* these draw the same out of DB. Two junctions each, so half the count.
XMLEAK_0 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_1 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_2 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_3 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_4 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_5 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_6 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_7 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_8 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_9 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_10 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_11 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_12 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_13 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_14 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_15 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_16 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_17 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_18 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_19 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_20 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_21 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_22 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_23 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_24 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_25 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_26 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_27 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_28 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_29 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_30 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_31 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_32 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_33 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_34 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_35 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_36 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_37 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_38 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_39 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_40 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_41 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_42 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_43 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_44 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_45 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_46 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_47 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_48 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_49 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_50 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_51 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_52 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_53 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_54 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_55 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_56 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_57 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_58 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_59 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_60 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_61 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_62 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_63 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_64 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_65 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_66 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_67 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_68 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_69 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_70 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMLEAK_71 VSS DB VSS DB sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92

* Miller compensation, 16 res_unit in series with one mim_unit
XRZ_0 N RZ1 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XRZ_1 RZ1 RZ2 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XRZ_2 RZ2 RZ3 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XRZ_3 RZ3 RZ4 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XRZ_4 RZ4 RZ5 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XRZ_5 RZ5 RZ6 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XRZ_6 RZ6 RZ7 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XRZ_7 RZ7 RZ8 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XRZ_8 RZ8 RZ9 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XRZ_9 RZ9 RZ10 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XRZ_10 RZ10 RZ11 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XRZ_11 RZ11 RZ12 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XRZ_12 RZ12 RZ13 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XRZ_13 RZ13 RZ14 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XRZ_14 RZ14 RZ15 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XRZ_15 RZ15 CM VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XCC_0 CM VAG sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* VAG decoupling, 10 mim_unit
XCVAG_0 VAG VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCVAG_1 VAG VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCVAG_2 VAG VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCVAG_3 VAG VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCVAG_4 VAG VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCVAG_5 VAG VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCVAG_6 VAG VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCVAG_7 VAG VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCVAG_8 VAG VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCVAG_9 VAG VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
.ends vag_buffer_core

.subckt vag_buffer VDD VSS VAGR VAG IB
X0 VDD VSS VAGR VAG VAG IB vag_buffer_core
.ends vag_buffer
