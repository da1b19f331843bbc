* One-pole stand-in for pamsize_ldo, loop gain 1000 with a pole at 1 kHz
.subckt pamsize_ldo VIN VOUT SENSE VREF VSS
GERROR VSS N1 VREF SENSE 1m
R1 N1 VSS 1meg
C1 N1 VSS 159.155p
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
