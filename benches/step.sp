* pamsize LDO load step bench
VIN vin 0 {vdd}
VREF vref 0 1.2
XDUT vin vout vout vref 0 pamsize_ldo
BL vout 0 i = (0.1m + 9.9m * min(max((time - 10u) / {tedge}, 0), 1)) * min(1, max(v(vout), 0) / 1.5)
CL vout 0 {cload}
.nodeset v(vout)=2.0 v(xdut.fb)=1.2 v(xdut.gate)={vdd - 1.2} v(xdut.mir)={vdd - 1.2}
+ v(xdut.nb)=1.0 v(xdut.pb)={vdd - 1.3} v(xdut.tail)=0.2 v(xdut.st)=0 v(xdut.st1)=2.5
* Newton gets 5000 steps before source stepping, because the extracted SG13G2 start-up node
* sits in weak inversion at -40 C and can need thousands from these guesses.
.option gminsteps=0 itl1=5000

.control
tran 0.02u 30u 0 0.05u
meas tran vout_before find v(vout) at = 9.9u
meas tran vout_min min v(vout) from = 10u to = 30u
let undershoot = (vout_before - vout_min) / vout_before * 100
print undershoot
.endc
.end
