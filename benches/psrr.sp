* pamsize LDO supply rejection bench
VIN vin 0 dc {vdd} ac 1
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
ac dec 20 10 100meg
meas ac gain_db find vdb(vout) at = 1meg
let psrr = -gain_db
print psrr

* take the worst supply gain over the whole sweep
meas ac peak_db max vdb(vout)
let supply_gain = peak_db
print supply_gain
.endc
.end
