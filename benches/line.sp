* pamsize LDO line regulation bench
VIN vin 0 pwl(0 {vdd} 5u {vdd} 15u 3.0 35u 3.0 45u 3.6 65u 3.6 66u 3.0 80u 3.0 81u 3.6 95u 3.6)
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

* Ramp the input rather than solve each end as an operating point or a DC
* sweep. Newton from the fitted guesses failed at 3.6 V at ss_cold_rchigh, and
* a DC sweep of the SKY130 schematic stopped converging near 3.03 V at tt.
tran 0.05u 95u 0 0.2u
meas tran vout_nominal find v(vout) at = 4u
meas tran vout_low find v(vout) at = 34u
meas tran vout_high find v(vout) at = 64u
let line_reg = abs(vout_high - vout_low) / vout_nominal * 100
print line_reg

* Step the input down from 3.6 V to 3.0 V and back up, with 1 us edges, in
* this run so that no operating point is solved at 3.0 V, and give the largest
* rise and fall of the output against its level before the steps, in mV.
meas tran vout_top max v(vout) from = 65u to = 95u
meas tran vout_bottom min v(vout) from = 65u to = 95u
let line_step_rise = (vout_top - vout_high) * 1000
let line_step_fall = (vout_high - vout_bottom) * 1000

* Print them only from a run that reached its end, because ngspice measures an
* aborted transient over the points that it has.
let reached = time[length(time) - 1]
if reached ge 94.99u
  print line_step_rise line_step_fall
end
.endc
.end
