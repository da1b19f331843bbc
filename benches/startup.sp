* pamsize LDO start-up bench
VIN vin 0 pwl(0 0 10u {vdd})
VREF vref 0 1.2
XDUT vin vout vout vref 0 pamsize_ldo

* a resistor load, because a current sink would pull VOUT far below ground while VIN is 0 V
RL vout 0 {2.0 / iload}
CL vout 0 {cload}

* Newton's method alone, from 0 V on every node, because the input starts at 0 V
.param guess_scale = 0
.param guess_load = {iload}
.option itl1=100 gminsteps=0 srcsteps=0

.control
set num_threads=1
optran 1 0 0 0 1u 0
op
rusage totiter
tran 0.05u 50u 0 0.1u
meas tran vout find v(vout) at = 50u
print vout
.endc
.end
