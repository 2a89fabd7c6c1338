* ----------------------------------------------------------------------------
* reference.sp: bias reference with VAG replica and start-up
* ----------------------------------------------------------------------------
* The replica closes the PTAT loop, so VAGR is the reference's own diode
* node. XMR are plain nfets with body at VSS, and no leaf cell holds them yet.

.subckt bias_reference VDD VSS VAGR IBN

* replica, dtmos
XREP0 VAGR VAGR VDD VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XREP1 VAGR VAGR VDD VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XREP2 VAGR VAGR VDD VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XREP3 VAGR VAGR VDD VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XREP4 VAGR VAGR VDD VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XREP5 VAGR VAGR VDD VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XREP6 VAGR VAGR VDD VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XREP7 VAGR VAGR VDD VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XREP8 VAGR VAGR VDD VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XREP9 VAGR VAGR VDD VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XREP10 VAGR VAGR VDD VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XREP11 VAGR VAGR VDD VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9

* PTAT resistor, res_unit
XR0 VDD R1 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XR1 R1 R2 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XR2 R2 R3 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XR3 R3 R4 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XR4 R4 R5 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XR5 R5 R6 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XR6 R6 R7 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XR7 R7 R8 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XR8 R8 R9 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XR9 R9 R10 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XR10 R10 R11 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XR11 R11 R12 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XR12 R12 R13 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XR13 R13 R14 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XR14 R14 R15 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XR15 R15 R16 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XR16 R16 R17 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XR17 R17 R18 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XR18 R18 R19 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XR19 R19 R20 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XR20 R20 R21 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XR21 R21 R22 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XR22 R22 R23 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XR23 R23 R24 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XR24 R24 R25 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XR25 R25 R26 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XR26 R26 R27 VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16
XR27 R27 NR VSS sky130_fd_pr__res_xhigh_po_0p69 L=40.16

* PTAT pair, dtmos over a dtmos_l1 cascode
XMA0 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA1 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA2 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA3 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA4 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA5 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA6 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA7 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA8 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA9 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA10 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA11 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA12 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA13 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA14 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA15 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA16 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA17 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA18 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA19 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA20 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA21 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA22 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA23 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA24 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA25 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA26 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA27 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA28 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA29 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA30 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA31 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA32 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA33 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA34 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMA35 P2 VAGR NR VAGR sky130_fd_pr__pfet_01v8_lvt W=4 L=2 AD=2 AS=2 PD=9 PS=9
XMB0 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB1 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB2 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB3 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB4 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB5 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB6 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB7 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB8 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB9 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB10 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB11 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB12 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB13 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB14 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB15 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB16 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB17 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB18 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB19 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB20 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB21 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB22 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB23 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB24 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB25 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB26 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB27 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB28 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB29 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB30 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB31 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB32 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB33 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB34 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB35 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB36 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB37 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB38 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB39 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB40 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB41 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB42 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB43 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB44 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB45 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB46 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17
XMB47 IBN VAGR P2 VAGR sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17

* nfet diode, nfet_dt
XMD0 IBN IBN VSS IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMD1 IBN IBN VSS IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92

* replica sink, nfet_dt and rail nfets under an nfet_dt cascode
XMS0 Y IBN VSS IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMS1 Y IBN VSS IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMS2 Y IBN VSS IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMS3 Y IBN VSS IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMR0 Y IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMR1 Y IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMR2 Y IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMR3 Y IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMR4 Y IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMR5 Y IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMR6 Y IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMR7 Y IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMR8 Y IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMR9 Y IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC0 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC1 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC2 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC3 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC4 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC5 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC6 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC7 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC8 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC9 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC10 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC11 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC12 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC13 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC14 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC15 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC16 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC17 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC18 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC19 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC20 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC21 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC22 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC23 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC24 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC25 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC26 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC27 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC28 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC29 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC30 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC31 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC32 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC33 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC34 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC35 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC36 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC37 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC38 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC39 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC40 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC41 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC42 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC43 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC44 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC45 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC46 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMC47 VAGR IBN Y IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92

* start-up
* A supply ramp lifts SX through XCU and XMU pulls VAGR down. Once the loop
* runs, XMK holds SX at VSS, so the start-up has no static branch.
XMU VAGR SX VSS SX sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XMK SX IBN VSS IBN sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 AD=3.68 AS=3.68 PD=16.92 PS=16.92
XCU SX VDD sky130_fd_pr__cap_mim_m3_1 W=20 L=20
.ends bias_reference
