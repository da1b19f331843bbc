* Stand-in for pamsize_pump whose top plate TA stands 0.25 V above the well at 1.51 us
* and whose bottom plate BA falls 0.15 V below ground at 2.51 us
.subckt pamsize_pump VDD CLK VOUT VSS
VWELL WELL VSS pwl(0 0 0.5u 3.0)
VTA TA VSS pwl(0 0 0.5u 2.9 1.5u 2.9 1.51u 3.25 1.55u 3.25 1.56u 2.9)
VTB TB VSS pwl(0 0 0.5u 2.9)
VBA BA VSS pwl(0 0 2.5u 0 2.51u -0.15 2.55u -0.15 2.56u 0)
VOUTPUT VOUT VSS pwl(0 0 0.5u 2.9)
* a quiescent load on the supply
RQUIESCENT VDD VSS 100k

* internal nets that the benches probe, held at ground
RBB BB VSS 1meg
RA1 A1 VSS 1meg
RA2 A2 VSS 1meg
RB1 B1 VSS 1meg
RB2 B2 VSS 1meg
RCKB CKB VSS 1meg
.ends pamsize_pump
