* pamsize LDO dropout bench
VIN vin 0 pwl(0 {vdd} 1u {vdd} 41u 1.8)
VREF vref 0 1.2
XDUT vin vout vout vref 0 pamsize_ldo
BL vout 0 i = {iload} * min(1, max(v(vout), 0) / 1.5)
CL vout 0 {cload}

* Newton's method alone, from guesses taken from the predicted operating point
.param guess_scale = 1
.param guess_load = {iload}
.option klu itl1=100 gminsteps=0 srcsteps=0

.control
set num_threads=1
* Move the guesses to the run's temperature, and switch the transient operating
* point off, so that an operating point Newton cannot reach fails the run.
alterparam guess_temp = $temp
reset
optran 1 0 0 0 1u 0
op
rusage totiter

* Ramp the input from the operating point down to 1.8 V in 40 us. The dropout
* point is where VOUT has fallen 100 mV below its value at the full input, and
* no crossing above 1.8 V is a failed measure.
tran 0.05u 41u 0 0.2u
meas tran vout_full find v(vout) at = 0.9u
let vout_drop = vout_full - 0.1
meas tran t_drop when v(vout) = vout_drop fall = 1
meas tran vin_drop find v(vin) at = t_drop
let dropout = (vin_drop - vout_drop) * 1000
print dropout
.endc
.end
