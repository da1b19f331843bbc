* pamsize LDO line regulation bench
VIN vin 0 pwl(0 {vdd} 5u {vdd} 15u 3.0 35u 3.0 45u 3.6 65u 3.6)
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
tran 0.05u 65u 0 0.1u
meas tran vout_nominal find v(vout) at = 4u
meas tran vout_low find v(vout) at = 34u
meas tran vout_high find v(vout) at = 64u
let line_reg = abs(vout_high - vout_low) / vout_nominal * 100
print line_reg
.endc
.end
