* Stand-in for pamsize_pump whose clock complement CKB falls 0.2 V below ground at 2.01 us
.subckt pamsize_pump VDD CLK VOUT VSS
VWELL WELL VSS pwl(0 0 0.5u 3.0)
VTA TA VSS pwl(0 0 0.5u 2.9)
VTB TB VSS pwl(0 0 0.5u 2.9)
VCKB CKB VSS pwl(0 0 2u 0 2.01u -0.2 2.05u -0.2 2.06u 0)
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
.ends pamsize_pump
