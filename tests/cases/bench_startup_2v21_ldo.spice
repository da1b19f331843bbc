* Stand-in for pamsize_ldo that lets its input through up to 2.21 V for the first 0.2 us
* The limit eases to 2.0 V by 1 us, so only an input that ramps in under 0.2 us reaches 2.21 V
.subckt pamsize_ldo VIN VOUT SENSE VREF VSS
VLIMIT LIMIT VSS pwl(0 2.21 0.2u 2.21 1u 2.0)
BOUT VOUT VSS v = min(v(VIN, VSS), v(LIMIT, VSS))

* internal nets that the benches preset, held at ground
RFB FB VSS 1meg
RGATE GATE VSS 1meg
RMIR MIR VSS 1meg
RNB NB VSS 1meg
RPB PB VSS 1meg
RTAIL TAIL VSS 1meg
.ends pamsize_ldo
