* pamsize LDO load step bench
VIN vin 0 {vdd}
VREF vref 0 1.2
XDUT vin vout vout vref 0 pamsize_ldo
* the load steps up at tup and back down at tdown, once the output has recovered
.param tup = 2u tdown = 12u
BL vout 0 i = (0.1m + 9.9m * (min(max((time - {tup}) / {tedge}, 0), 1) - min(max((time - {tdown}) / {tedge}, 0), 1))) * min(1, max(v(vout), 0) / 1.5)
CL vout 0 {cload}
* Newton's method alone, from guesses taken from the predicted operating point
.param guess_scale = 1
.param guess_load = 0.1m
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
tran 0.02u 22u 0 0.05u
meas tran vout_before find v(vout) at = 1.9u
meas tran vout_min min v(vout) from = 2u to = 12u
let undershoot = (vout_before - vout_min) / vout_before * 100
print undershoot

* measure the release against the output just before it
meas tran vout_loaded find v(vout) at = 11.9u
meas tran vout_max max v(vout) from = 12u to = 22u
let overshoot = (vout_max - vout_loaded) / vout_loaded * 100
print overshoot

* the same steps with 100 ns edges, in this run so that the models load once,
* each 5 us apart and with a 20 ns step, to keep the run short
alterparam tedge = 100n
alterparam tup = 1u
alterparam tdown = 6u
reset
op
tran 0.02u 11u 0 0.02u
meas tran vout_before_fast find v(vout) at = 0.9u
meas tran vout_min_fast min v(vout) from = 1u to = 6u
let undershoot_fast = (vout_before_fast - vout_min_fast) / vout_before_fast * 100
meas tran vout_loaded_fast find v(vout) at = 5.9u
meas tran vout_max_fast max v(vout) from = 6u to = 11u
let overshoot_fast = (vout_max_fast - vout_loaded_fast) / vout_loaded_fast * 100
print undershoot_fast overshoot_fast
.endc
.end
