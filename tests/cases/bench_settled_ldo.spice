* Stand-in for pamsize_ldo whose output settles at 1.97 V from 5 us and moves to 2.03 V from 25 to 30 us
.subckt pamsize_ldo VIN VOUT SENSE VREF VSS
VOUTPUT VOUT VSS pwl(0 0 0.1u 2.1 5u 1.97 25u 1.97 30u 2.03)

* internal nets that the benches preset, held at ground
RFB FB VSS 1meg
RGATE GATE VSS 1meg
RMIR MIR VSS 1meg
RNB NB VSS 1meg
RPB PB VSS 1meg
RTAIL TAIL VSS 1meg
.ends pamsize_ldo
