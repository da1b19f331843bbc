* pamsize LDO dropout bench
VIN vin 0 pwl(0 0 10u {vdd} 50u {vdd} 150u 1.8)
VREF vref 0 1.2
XDUT vin vout vout vref 0 pamsize_ldo
BL vout 0 i = {iload} * min(1, max(v(vout), 0) / 1.5)
CL vout 0 {cload}

.control
tran 0.05u 150u 0 0.1u

* the dropout point is where VOUT has fallen 100 mV below its value at the full input
meas tran vout_full find v(vout) at = 49u
let vout_drop = vout_full - 0.1
meas tran t_drop when v(vout) = vout_drop fall = 1
meas tran vin_drop find v(vin) at = t_drop
let dropout = (vin_drop - vout_drop) * 1000
print dropout
.endc
.end
