* Stand-in for pamsize_ldo whose output peaks at 2.15 V at 1 us and at 2.10 V at 15 us
.subckt pamsize_ldo VIN VOUT SENSE VREF VSS
VOUTPUT VOUT VSS pwl(0 0 0.1u 2.0 0.5u 2.0 1u 2.15 1.5u 2.0 14.5u 2.0 15u 2.10 15.5u 2.0)

* internal nets that the benches preset, held at ground
RFB FB VSS 1meg
RGATE GATE VSS 1meg
RMIR MIR VSS 1meg
RNB NB VSS 1meg
RPB PB VSS 1meg
RTAIL TAIL VSS 1meg
.ends pamsize_ldo
