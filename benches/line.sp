* pamsize LDO line regulation bench
VIN vin 0 {vdd}
VREF vref 0 1.2
XDUT vin vout vout vref 0 pamsize_ldo
BL vout 0 i = {iload} * min(1, max(v(vout), 0) / 1.5)
CL vout 0 {cload}
* Newton's method alone, from guesses taken from the predicted operating point
.param guess_scale = 1
.param guess_load = {iload}
.option itl1=100 gminsteps=0 srcsteps=0

.control
set num_threads=1
* Move the guesses to the run's temperature, and switch the transient operating
* point off, so that an operating point Newton cannot reach fails the run.
alterparam guess_temp = $temp
reset
optran 1 0 0 0 1u 0
op
rusage totiter
let vout_nominal = v(vout)
set nominal = $&vout_nominal

* Solve the operating point again at each end of the input range, the guesses
* following the supply. The input steps through alterparam and not a DC sweep,
* because a sweep of the SKY130 schematic in HSPICE compatibility lost
* convergence at 3.0 V.
alterparam vdd = 3.0
reset
optran 1 0 0 0 1u 0
op
let vout_low = v(vout)
set low = $&vout_low
alterparam vdd = 3.6
reset
optran 1 0 0 0 1u 0
op
let line_reg = abs(v(vout) - $low) / $nominal * 100
print line_reg
.endc
.end
