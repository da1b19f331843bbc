* Stand-in for pamsize_ldo whose output holds 1.97 V from 5 to 15 us, 2.00 V from 16 to 25 us and 2.03 V from 30 us
.subckt pamsize_ldo VIN VOUT SENSE VREF VSS
VOUTPUT VOUT VSS pwl(0 0 0.1u 2.1 5u 1.97 15u 1.97 16u 2.00 25u 2.00 30u 2.03)

* internal nets that the benches preset, held at ground
RFB FB VSS 1meg
RGATE GATE VSS 1meg
RMIR MIR VSS 1meg
RNB NB VSS 1meg
RPB PB VSS 1meg
RTAIL TAIL VSS 1meg
.ends pamsize_ldo
