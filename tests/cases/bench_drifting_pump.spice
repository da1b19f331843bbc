* Stand-in for pamsize_pump whose output is the same square wave rising by 1 mV a microsecond
.subckt pamsize_pump VDD CLK VOUT VSS
VSQUARE SQUARE VSS pulse(-5m 5m 0 1n 1n 49n 100n)
BOUT VOUT VSS v = 3.5 + 1e3 * time + v(SQUARE, VSS)
* a quiescent load on the supply
RQUIESCENT VDD VSS 100k

* internal nets of the pump, held at ground
RTA TA VSS 1meg
RTB TB VSS 1meg
RBA BA VSS 1meg
RBB BB VSS 1meg
RA1 A1 VSS 1meg
RA2 A2 VSS 1meg
RB1 B1 VSS 1meg
RB2 B2 VSS 1meg
RCKB CKB VSS 1meg
RWELL WELL VSS 1meg
.ends pamsize_pump
