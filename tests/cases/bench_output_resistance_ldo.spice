* Stand-in for pamsize_ldo that holds 2.0 V behind 10 ohms
.subckt pamsize_ldo VIN VOUT SENSE VREF VSS
VOUTPUT N1 VSS 2.0
ROUTPUT N1 VOUT 10

* internal nets that the benches preset, held at ground
RFB FB VSS 1meg
RGATE GATE VSS 1meg
RMIR MIR VSS 1meg
RNB NB VSS 1meg
RPB PB VSS 1meg
RTAIL TAIL VSS 1meg
.ends pamsize_ldo
