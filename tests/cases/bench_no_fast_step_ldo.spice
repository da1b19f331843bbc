* Stand-in for pamsize_ldo with no operating point once the load edges are under 1 us
* The output solves v = v^2 / 8 + 1.5, which is 2.0 V, and v = v^2 / 8 + 3 has no real root
.subckt pamsize_ldo VIN VOUT SENSE VREF VSS
BOUT VOUT VSS v = v(VOUT, VSS) * v(VOUT, VSS) / 8 + ({tedge < 1u ? 3 : 1.5})

* internal nets that the benches preset, held at ground
RFB FB VSS 1meg
RGATE GATE VSS 1meg
RMIR MIR VSS 1meg
RNB NB VSS 1meg
RPB PB VSS 1meg
RTAIL TAIL VSS 1meg
.ends pamsize_ldo
