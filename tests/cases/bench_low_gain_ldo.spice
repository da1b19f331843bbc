* Stand-in for pamsize_ldo whose loop gain of 0.5 never reaches unity
.subckt pamsize_ldo VIN VOUT SENSE VREF VSS
GERROR VSS N1 VREF SENSE 1m
R1 N1 VSS 500
C1 N1 VSS 318.31n
EOUTPUT N2 VSS N1 VSS 1
ROUTPUT N2 VOUT 10
RSENSE SENSE VSS 1meg

* internal nets that the benches preset, held at ground
RFB FB VSS 1meg
RGATE GATE VSS 1meg
RMIR MIR VSS 1meg
RNB NB VSS 1meg
RPB PB VSS 1meg
RTAIL TAIL VSS 1meg
.ends pamsize_ldo
