* Two-lead stand-in for pamsize_ldo, loop gain 1000 with a pole at 450 Hz and two leads from 2 to 20 MHz
* The leads lift the gain back above unity, so it falls through unity, rises and falls again
.subckt pamsize_ldo VIN VOUT SENSE VREF VSS
GERROR VSS N1 VREF SENSE 1m
R1 N1 VSS 1meg
C1 N1 VSS 353.678p
EBUFFER N2 VSS N1 VSS 1

* two leads, each loss made up by the buffer after it
RLEAD1 N2 N3 9k
CLEAD1 N2 N3 8.84194p
RSHUNT1 N3 VSS 1k
ELEAD1 N4 VSS N3 VSS 10
RLEAD2 N4 N5 9k
CLEAD2 N4 N5 8.84194p
RSHUNT2 N5 VSS 1k
EOUTPUT N6 VSS N5 VSS 10
ROUTPUT N6 VOUT 10
RSENSE SENSE VSS 1meg

* internal nets that the benches preset, held at ground
RFB FB VSS 1meg
RGATE GATE VSS 1meg
RMIR MIR VSS 1meg
RNB NB VSS 1meg
RPB PB VSS 1meg
RTAIL TAIL VSS 1meg
.ends pamsize_ldo
