* Stand-in for pamsize_pump whose chain node A2 rises 0.2 V above VDD at 2.01 us
* The bench's supply has reached VDD by then, so A2 follows it with a step on top.
.subckt pamsize_pump VDD CLK VOUT VSS
VWELL WELL VSS pwl(0 0 0.5u 3.0)
VTA TA VSS pwl(0 0 0.5u 2.9)
VTB TB VSS pwl(0 0 0.5u 2.9)
VSTEP STEP VSS pwl(0 0 2u 0 2.01u 0.2 2.05u 0.2 2.06u 0)
BA2 A2 VSS v = v(VDD, VSS) + v(STEP, VSS)
VOUTPUT VOUT VSS pwl(0 0 0.5u 2.9)
* a quiescent load on the supply
RQUIESCENT VDD VSS 100k

* internal nets that the benches probe, held at ground
RBA BA VSS 1meg
RBB BB VSS 1meg
RA1 A1 VSS 1meg
RB1 B1 VSS 1meg
RB2 B2 VSS 1meg
RCKB CKB VSS 1meg
.ends pamsize_pump
