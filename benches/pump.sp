* pamsize charge-pump bench: droop, ripple and efficiency
VDD vdd 0 {vdd}
* the clock at VDD levels, with 1 ns edges
VCLK clk 0 pulse(0 {vdd} 0 1n 1n {0.5 / fclk - 1n} {1 / fclk})
XDUT vdd clk vout 0 pamsize_pump
* the load current is read through VLOAD for the output power
VLOAD vout load 0
ILOAD load 0 {iload}
CL vout 0 {cload}
* start near the doubled supply, so that 6 us settles it
.ic v(vout)={2 * vdd - 0.2}

* Newton's method alone, with no stepping, for the operating point.
* The trapezoidal rule is kept, because its figures at both loads moved less
* than Gear's when the step was halved (doc/pump.md).
.option itl1=100 gminsteps=0 srcsteps=0

.control
set num_threads=1
optran 1 0 0 0 1u 0
op
rusage totiter
save v(vout) v(vdd) v(clk) i(vdd) i(vclk) i(vload)
* a fixed maximum step of 0.2 ns, a fifth of a clock edge, over 8 us; the figures from the last 2 us, 20 clock periods
tran 0.2n 8u 0 0.2n
meas tran vout_mean avg v(vout) from = 6u to = 8u
meas tran vdd_mean avg v(vdd) from = 6u to = 8u
meas tran vout_pp pp v(vout) from = 6u to = 8u
let pout = v(vout) * i(vload)
let pin = -(v(vdd) * i(vdd) + v(clk) * i(vclk))
meas tran pout_mean avg pout from = 6u to = 8u
meas tran pin_mean avg pin from = 6u to = 8u
let droop = 2 * vdd_mean - vout_mean
let ripple = vout_pp * 1000
let efficiency = pout_mean / pin_mean * 100
print droop ripple efficiency

* Drift of the mean over the last 4 us, against the ripple. The means of
* 4-6 us and 6-8 us are taken as one integral about the mean, because a
* measure rounds each mean to 7 digits, 1 uV at VOUT.
let swing = (v(vout) - vout_mean) * ((time ge 6u) - (time ge 4u) * (time lt 6u))
let drift = integ(swing)
let settling = abs(drift[length(drift) - 1]) / 2u / vout_pp
print settling
.endc
.end
