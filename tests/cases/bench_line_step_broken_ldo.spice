* Stand-in for pamsize_ldo whose output cannot be solved after 70 us, before the input steps back up
.subckt pamsize_ldo VIN VOUT SENSE VREF VSS
BOUT VOUT VSS v = 2.0 + 1e-3 * ln(70u - time)

* internal nets that the benches preset, held at ground
RFB FB VSS 1meg
RGATE GATE VSS 1meg
RMIR MIR VSS 1meg
RNB NB VSS 1meg
RPB PB VSS 1meg
RTAIL TAIL VSS 1meg
.ends pamsize_ldo
