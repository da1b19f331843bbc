* Stand-in for pamsize_ldo whose output rises 99 mV and falls 101 mV on the 1 us input steps
.subckt pamsize_ldo VIN VOUT SENSE VREF VSS
* A 1 us high-pass of the input, which peaks at 0.6 V (1 - exp(-1)) = 0.37927 V
* at the end of each 1 us step and is near 0 V on the slow ramps.
CPASS VIN EDGE 1n
RPASS EDGE VSS 1k
BOUT VOUT VSS v = 2.0 + 0.26103 * max(v(EDGE, VSS), 0) + 0.26630 * min(v(EDGE, VSS), 0)

* internal nets that the benches preset, held at ground
RFB FB VSS 1meg
RGATE GATE VSS 1meg
RMIR MIR VSS 1meg
RNB NB VSS 1meg
RPB PB VSS 1meg
RTAIL TAIL VSS 1meg
.ends pamsize_ldo
