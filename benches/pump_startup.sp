* pamsize charge-pump start-up bench: junction forward bias
VDD vdd 0 pwl(0 0 1u {vdd})

* The clock phase is scaled by the supply, so that CLK stays at VDD levels while VDD ramps.
VPHASE phase 0 pulse(0 1 0.25u 1n 1n {0.5 / fclk - 1n} {1 / fclk})
BCLK clk 0 v = v(phase) * v(vdd)
XDUT vdd clk vout 0 pamsize_pump

* A resistor load, because a current sink would pull VOUT below ground while VDD is 0 V.
* It draws iload at twice VDD, and 1 Tohm stands in for no load.
RL vout 0 {iload > 0 ? 2 * vdd / iload : 1e12}
CL vout 0 {cload}
.ic v(vout)=0

* Newton's method alone, with no stepping, for the operating point
.option itl1=100 gminsteps=0 srcsteps=0

.control
set num_threads=1
optran 1 0 0 0 1u 0
op
rusage totiter
save v(vdd) v(vout) v(xdut.ta) v(xdut.tb) v(xdut.ba) v(xdut.bb) v(xdut.a1) v(xdut.a2) v(xdut.b1) v(xdut.b2) v(xdut.ckb) v(xdut.well)
tran 0.1n 4u 0 0.1n
meas tran vout_end find v(vout) at = 4u

* A let that names a missing node fails alone and keeps the maximum built so
* far, so every figure below is computed only when all probed nodes exist.
let probed = v(xdut.ta) + v(xdut.tb) + v(xdut.ba) + v(xdut.bb) + v(xdut.a1) + v(xdut.a2) + v(xdut.b1) + v(xdut.b2) + v(xdut.ckb) + v(xdut.well)
if length(probed) > 0

  * p+ in the shared well
  let well_bias = max(v(xdut.ta) - v(xdut.well), v(xdut.tb) - v(xdut.well))
  let well_bias = max(well_bias, v(vout) - v(xdut.well))

  * n+ and the n-well over the substrate
  let substrate_bias = -v(xdut.well)
  foreach node ta tb ba bb a1 a2 b1 b2 ckb
    let substrate_bias = max(substrate_bias, -v(xdut.$node))
  end

  * p+ of the inverters in the VDD well
  let supply_bias = v(xdut.ckb) - v(vdd)
  foreach node ba bb a1 a2 b1 b2
    let supply_bias = max(supply_bias, v(xdut.$node) - v(vdd))
  end

  * largest bias of each group and of all
  let forward = max(max(well_bias, substrate_bias), supply_bias)
  let forward_bias = vecmax(forward)
  let forward_well = vecmax(well_bias)
  let forward_substrate = vecmax(substrate_bias)
  let forward_vdd_well = vecmax(supply_bias)

  * Time points below the peak are moved 1 s past the run, so the least time is the first peak.
  let forward_time = vecmin(time + (forward lt forward_bias))
  print forward_bias forward_well forward_substrate forward_vdd_well forward_time
end
.endc
.end
