* pamsize_ldo on SKY130, provisional netlist typed out from sizes/ldo_sky130.sizes
.subckt pamsize_ldo VIN VOUT SENSE VREF VSS
* bias reference
XMB1_1 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
XMB2_1 PB NB RS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
XMB2_2 PB NB RS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
XMB2_3 PB NB RS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
XMB2_4 PB NB RS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
XMB2_5 PB NB RS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
XMB2_6 PB NB RS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
XMB2_7 PB NB RS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
XMB2_8 PB NB RS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
XRB_1 RS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=10
XMB3_1 PB PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=5 L=4
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
XMB4_1 NB PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=5 L=4
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
* start-up
XMS1_1 ST1 VSS VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMS1_2 ST2 VSS ST1 VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMS1_3 ST VSS ST2 VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMS2_1 ST NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1
+ AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMS3_1 PB ST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1
+ AD=0.29 AS=0.29 PD=2.58 PS=2.58
* start-up clamp
XMCU_1 CK PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=5 L=4
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
XMCD_1 CK ST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMCC_1 VSS CK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMCC_2 VSS CK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMCC_3 VSS CK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMC_1 GATE CK VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
* error amplifier
XMT_1 TAIL NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
XMT_2 TAIL NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
XMT_3 TAIL NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
XMT_4 TAIL NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
XMT_5 TAIL NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
XMTA_1 TAIL SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
XMTA_2 TAIL SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
XMTA_3 TAIL SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
XMTA_4 TAIL SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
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
XM3_1 MIR MIR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
XM3_2 MIR MIR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
XM4_1 GATE MIR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
XM4_2 GATE MIR VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
XMDP_1 VIN VIN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
XMDP_2 VIN VIN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
* pass device
XMP_1 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_2 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_3 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_4 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_5 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_6 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_7 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_8 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_9 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_10 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_11 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_12 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_13 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_14 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_15 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_16 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_17 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_18 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_19 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_20 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_21 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_22 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_23 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_24 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_25 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_26 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_27 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_28 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_29 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_30 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_31 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_32 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_33 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_34 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_35 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_36 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_37 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_38 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_39 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_40 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_41 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_42 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_43 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_44 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_45 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_46 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_47 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_48 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_49 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_50 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_51 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_52 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_53 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_54 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_55 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_56 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_57 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_58 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_59 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_60 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_61 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_62 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_63 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_64 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_65 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_66 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_67 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_68 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_69 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_70 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_71 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_72 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_73 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_74 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_75 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_76 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_77 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_78 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_79 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_80 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_81 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_82 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_83 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_84 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_85 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_86 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_87 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_88 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_89 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_90 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_91 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_92 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_93 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_94 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_95 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_96 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_97 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_98 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_99 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_100 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_101 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_102 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_103 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_104 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_105 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_106 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_107 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_108 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_109 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_110 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_111 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_112 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_113 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_114 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_115 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_116 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_117 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_118 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_119 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_120 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_121 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_122 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_123 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_124 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_125 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_126 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_127 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_128 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_129 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_130 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_131 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_132 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_133 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_134 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_135 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_136 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_137 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_138 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_139 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_140 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_141 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_142 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_143 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_144 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_145 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_146 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_147 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_148 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_149 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_150 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_151 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_152 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_153 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_154 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_155 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_156 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_157 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_158 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_159 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_160 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_161 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_162 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_163 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_164 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_165 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_166 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_167 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_168 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_169 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_170 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_171 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_172 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_173 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_174 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_175 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_176 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_177 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_178 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_179 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_180 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_181 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_182 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_183 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_184 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_185 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_186 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_187 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_188 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_189 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_190 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_191 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_192 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_193 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_194 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_195 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_196 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_197 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_198 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_199 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
XMP_200 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ AD=2.9 AS=2.9 PD=20.58 PS=20.58
* load sense
XMSN_1 SN GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMSD_1 SN SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4
+ AD=1.45 AS=1.45 PD=10.58 PS=10.58
* compensation
XRZ_1 GATE CZ VSS sky130_fd_pr__res_xhigh_po_0p35 L=20
XCC_1 CZ VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC_2 CZ VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC_3 CZ VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC_4 CZ VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* divider
XR1_1 SENSE DA1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=3.5
XR1_2 DA1 DA2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=3.5
XR1_3 DA2 DA3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=3.5
XR1_4 DA3 DA4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=3.5
XR1_5 DA4 DA5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=3.5
XR1_6 DA5 DA6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=3.5
XR1_7 DA6 DA7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=3.5
XR1_8 DA7 FB VSS sky130_fd_pr__res_xhigh_po_0p35 L=3.5
XR2_1 FB DB1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=3.5
XR2_2 DB1 DB2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=3.5
XR2_3 DB2 DB3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=3.5
XR2_4 DB3 DB4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=3.5
XR2_5 DB4 DB5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=3.5
XR2_6 DB5 DB6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=3.5
XR2_7 DB6 DB7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=3.5
XR2_8 DB7 DB8 VSS sky130_fd_pr__res_xhigh_po_0p35 L=3.5
XR2_9 DB8 DB9 VSS sky130_fd_pr__res_xhigh_po_0p35 L=3.5
XR2_10 DB9 DB10 VSS sky130_fd_pr__res_xhigh_po_0p35 L=3.5
XR2_11 DB10 DB11 VSS sky130_fd_pr__res_xhigh_po_0p35 L=3.5
XR2_12 DB11 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=3.5
XRD_1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=3.5
XRD_2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=3.5
XRD_3 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=3.5
XRD_4 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=3.5
.ends pamsize_ldo
