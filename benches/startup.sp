* pamsize LDO start-up bench
.param tramp = 10u
VIN vin 0 pwl(0 0 {tramp} {vdd})
VREF vref 0 1.2
XDUT vin vout vout vref 0 pamsize_ldo

* a resistor load, because a current sink would pull VOUT far below ground while VIN is 0 V
RL vout 0 {2.0 / iload}
CL vout 0 {cload}

* Newton's method alone, from 0 V on every node, because the input starts at 0 V.
* Gear integration, because the trapezoidal rule stopped on a time step too small
* at ff_cold_rchigh and 10 mA when the bias reference of the SG13G2 LDO snapped on.
.param guess_scale = 0
.param guess_load = {iload}
.option klu method=gear itl1=100 gminsteps=0 srcsteps=0

.control
set num_threads=1
optran 1 0 0 0 1u 0
op
rusage totiter

* ramp the input in 10 us
* The peak is measured first, because the measure named vout replaces the node's waveform.
tran 0.05u 50u 0 0.1u
meas tran ramp_peak max v(vout)
meas tran vout find v(vout) at = 50u
print vout ramp_peak

* ramp it again in 0.1 us, in this run so that the models load once
alterparam tramp = 0.1u
reset
op
tran 0.005u 15u 0 0.02u
meas tran startup_peak max v(vout)
meas tran vout_fast find v(vout) at = 15u
print startup_peak vout_fast
.endc
.end
