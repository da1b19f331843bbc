* pamsize charge-pump bench, every load in one run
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

* Loads of the four slots, light to heavy, and the slot in use. The load
* expression has no spaces, because signoff finds each parameter of a run in it.
.param load_1 = 0 load_2 = 10u load_3 = 25u load_4 = 50u
.param fclk = 10meg
.param cload = 100p
.param slot = 1
.param iload = {slot==1?load_1:(slot==2?load_2:(slot==3?load_3:load_4))}
.csparam load_in_use = {iload}
.csparam supply = {vdd}

* Newton's method alone, with no stepping, for the operating point.
* The trapezoidal rule is kept, because its figures at both loads moved less
* than Gear's when the step was halved (doc/pump.md).
.option itl1=100 gminsteps=0 srcsteps=0

.control
set num_threads=1
foreach index 1 2 3 4
  alterparam slot = $index
  reset
  optran 1 0 0 0 1u 0
  op

  * Count the first slot's Newton steps alone, because the Newton check takes one
  * count a log. Newton at the other slots stops at itl1 and then fails the run.
  if $index = 1
    rusage totiter
  end
  let iload_$index = load_in_use
  print iload_$index

  save v(vout) v(vdd) v(clk) i(vdd) i(vclk) i(vload)
  * a fixed maximum step of 0.2 ns, a fifth of a clock edge, over 8 us; the figures from the last 2 us, 20 clock periods
  tran 0.2n 8u 0 0.2n
  meas tran vout_mean_$index avg v(vout) from = 6u to = 8u
  let vout_mv = v(vout) * 1000
  meas tran ripple_$index pp vout_mv from = 6u to = 8u
  let pin = -(v(vdd) * i(vdd) + v(clk) * i(vclk))
  meas tran pin_mean_$index avg pin from = 6u to = 8u

  * Take the supply and the output power from the ideal VDD and load sources,
  * and the ripple in mV straight from its measure, because signoff shows no
  * more than 30 printed figures of a run
  let droop_$index = 2 * supply - vout_mean_$index
  let efficiency_$index = vout_mean_$index * load_in_use / pin_mean_$index * 100
  print droop_$index ripple_$index efficiency_$index

  * Drift of the mean over the last 4 us, against the ripple, as in pump.sp.
  * The one integral also keeps two more measures a slot out of the figures.
  let swing = (v(vout) - vout_mean_$index) * ((time ge 6u) - (time ge 4u) * (time lt 6u))
  let drift = integ(swing)
  let settling_$index = abs(drift[length(drift) - 1]) / 2u / ripple_$index * 1000
  print settling_$index
end
.endc
.end
