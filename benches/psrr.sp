* pamsize LDO supply rejection bench
VIN vin 0 dc {vdd} ac 1
VREF vref 0 1.2
XDUT vin vout vout vref 0 pamsize_ldo
BL vout 0 i = {iload} * min(1, max(v(vout), 0) / 1.5)
CL vout 0 {cload}
.nodeset v(vout)=2.0 v(xdut.fb)=1.2 v(xdut.gate)={vdd - 1.2} v(xdut.mir)={vdd - 1.2}
+ v(xdut.nb)=1.0 v(xdut.pb)={vdd - 1.3} v(xdut.tail)=0.2 v(xdut.st)=0 v(xdut.st1)=2.5
* Newton gets 5000 steps before source stepping, because the extracted SG13G2 start-up node
* sits in weak inversion at -40 C and can need thousands from these guesses.
.option gminsteps=0 itl1=5000

.control
ac dec 20 1k 10meg
meas ac gain_db find vdb(vout) at = 1meg
let psrr = -gain_db
print psrr
.endc
.end
