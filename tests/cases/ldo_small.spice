* pamsize_ldo on SKY130, written by pamsize netlist from ldo_small.sizes
.subckt pamsize_ldo VIN VOUT SENSE VREF VSS
* bias reference
XMB1_1 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4.5
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMB2_1 PB NB RS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4.5
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMB2_2 PB NB RS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4.5
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMB2_3 PB NB RS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4.5
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMB2_4 PB NB RS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4.5
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XRB_1 RS RB1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=10
XRB_2 RB1 RB2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=10
XRB_3 RB2 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=10
XMB3_1 PB PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=6 L=5
+ AD=1.74 AS=1.74 PD=12.58 PS=12.58
XMB3_2 PB PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=6 L=5
+ AD=1.74 AS=1.74 PD=12.58 PS=12.58
XMB4_1 NB PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=6 L=5
+ AD=1.74 AS=1.74 PD=12.58 PS=12.58
XMB4_2 NB PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=6 L=5
+ AD=1.74 AS=1.74 PD=12.58 PS=12.58
* start-up
XMS1_1 ST1 VSS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMS1_2 ST2 VSS ST1 VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMS1_3 ST VSS ST2 VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMS2_1 ST NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1.5
+ AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMS3_1 PB ST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58
* start-up clamp
XMCU_1 CK PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=6 L=5
+ AD=1.74 AS=1.74 PD=12.58 PS=12.58
XMCD_1 CK ST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.7 L=2.5
+ AD=0.203 AS=0.203 PD=1.98 PS=1.98
XMCC_1 VSS CK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=9 L=3.5
+ AD=2.61 AS=2.61 PD=18.58 PS=18.58
XMCC_2 VSS CK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=9 L=3.5
+ AD=2.61 AS=2.61 PD=18.58 PS=18.58
XMCC_3 VSS CK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=9 L=3.5
+ AD=2.61 AS=2.61 PD=18.58 PS=18.58
XMCC_4 VSS CK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=9 L=3.5
+ AD=2.61 AS=2.61 PD=18.58 PS=18.58
XMCC_5 VSS CK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=9 L=3.5
+ AD=2.61 AS=2.61 PD=18.58 PS=18.58
XMC_1 GATE CK VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.6
+ AD=2.32 AS=2.32 PD=16.58 PS=16.58
XMC_2 GATE CK VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.6
+ AD=2.32 AS=2.32 PD=16.58 PS=16.58
* error amplifier
XMT_1 TAIL NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4.5
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMT_2 TAIL NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4.5
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMT_3 TAIL NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4.5
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMTA_1 TAIL SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4.5
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMTA_2 TAIL SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4.5
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMTA_3 TAIL SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4.5
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMTA_4 TAIL SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4.5
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XM1_1 MIR FB TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XM1_2 MIR FB TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XM2_1 GATE VREF TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XM2_2 GATE VREF TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMDN_1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMDN_2 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XM3_1 MIR MIR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=5 L=3
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
XM3_2 MIR MIR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=5 L=3
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
XM3_3 MIR MIR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=5 L=3
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
XM4_1 GATE MIR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=5 L=3
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
XM4_2 GATE MIR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=5 L=3
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
XM4_3 GATE MIR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=5 L=3
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
XMDP_1 VIN VIN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=5 L=3
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
XMDP_2 VIN VIN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=5 L=3
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
* pass device
XMP_1 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=12 L=0.5
+ AD=3.48 AS=3.48 PD=24.58 PS=24.58
XMP_2 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=12 L=0.5
+ AD=3.48 AS=3.48 PD=24.58 PS=24.58
XMP_3 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=12 L=0.5
+ AD=3.48 AS=3.48 PD=24.58 PS=24.58
XMP_4 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=12 L=0.5
+ AD=3.48 AS=3.48 PD=24.58 PS=24.58
XMP_5 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=12 L=0.5
+ AD=3.48 AS=3.48 PD=24.58 PS=24.58
XMP_6 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=12 L=0.5
+ AD=3.48 AS=3.48 PD=24.58 PS=24.58
* load sense
XMSN_1 SN GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=1.5
+ AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMSN_2 SN GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=1.5
+ AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMSD_1 SN SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4.5
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMSD_2 SN SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4.5
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMSD_3 SN SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4.5
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
* compensation
XRZ_1 GATE RZ1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=15
XRZ_2 RZ1 CZ VSS sky130_fd_pr__res_xhigh_po_0p35 L=15
XCC_1 CZ VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=25
XCC_2 CZ VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=25
* divider
XR1_1 SENSE DA1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=3.5
XR1_2 DA1 FB VSS sky130_fd_pr__res_xhigh_po_0p35 L=3.5
XR2_1 FB DB1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=3.5
XR2_2 DB1 DB2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=3.5
XR2_3 DB2 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=3.5
XRD_1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=3.5
XRD_2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=3.5
.ends pamsize_ldo
