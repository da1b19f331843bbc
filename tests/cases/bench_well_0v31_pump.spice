* Stand-in for pamsize_pump whose top plate TA stands 0.31 V above the well from 1.51 us to 1.55 us
.subckt pamsize_pump VDD CLK VOUT VSS
VWELL WELL VSS pwl(0 0 0.5u 3.0)
VTA TA VSS pwl(0 0 0.5u 2.9 1.5u 2.9 1.51u 3.31 1.55u 3.31 1.56u 2.9)
VTB TB VSS pwl(0 0 0.5u 2.9)
VOUTPUT VOUT VSS pwl(0 0 0.5u 2.9)
* a quiescent load on the supply
RQUIESCENT VDD VSS 100k

* internal nets that the benches probe, held at ground
RBA BA VSS 1meg
RBB BB VSS 1meg
RA1 A1 VSS 1meg
RA2 A2 VSS 1meg
RB1 B1 VSS 1meg
RB2 B2 VSS 1meg
RCKB CKB VSS 1meg
.ends pamsize_pump
