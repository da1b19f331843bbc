* Divider stand-in for pamsize_ldo, 1 k from the input and 1 k to ground
.subckt pamsize_ldo VIN VOUT SENSE VREF VSS
RSERIES VIN VOUT 1k
RSHUNT VOUT VSS 1k

* internal nets that the benches preset, held at ground
RFB FB VSS 1meg
RGATE GATE VSS 1meg
RMIR MIR VSS 1meg
RNB NB VSS 1meg
RPB PB VSS 1meg
RTAIL TAIL VSS 1meg
.ends pamsize_ldo
