# Charge-pump doubler

The doubler `pamsize_pump` is sized on SKY130 at netlist level. `make` writes its sizes, predictions and netlist (`build/sky130/pump.sizes`, `build/sky130/pump.predict`, `build/sky130/pamsize_pump.spice`), `make check-predict` holds the predictions against ngspice, and `signoff run signoff/pump_sky130.toml` holds its rows on the schematic. Its layout belongs to a later release, so the droop and ripple rows stand in `signoff/pending` until they can be held on an extracted netlist.

## Circuit

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V |
| CLK | input | 10 MHz at VDD levels |
| VOUT | output | About twice VDD, 0 to 50 uA into 100 pF |
| VSS | ground | Ground and substrate |

Two flying MIM capacitors (top plates TA and TB) are driven at their bottom plates (BA and BB) in antiphase. A cross-coupled NMOS pair charges each top plate from VDD while its bottom plate is low, and a cross-coupled PMOS pair passes the high top plate to VOUT. Every device is thick-oxide, because a gate sees up to twice VDD.

Both transfer PMOS devices sit in one n-well (net WELL), which two small cross-connected PMOS well switches hold at the higher top plate: XMWA connects TA to the well while TB is low, and XMWB connects TB while TA is low. In steady operation the high plate is never far above VOUT, so the well stays within the ripple of VOUT, and every p+ region in it is reverse biased. The well is not tied to VOUT because VOUT lags the plates by far more than a diode drop while its 100 pF charges at start-up.

CLK and its complement CKB, made by one small inverter, feed two matched chains of a small inverter, a second inverter and the bottom-plate driver. A weak latch of two small inverters joins the middle nodes of the two chains, so that one top plate rises while the other falls. This matters more than any other choice in the pump. In trial runs of a hand-written netlist at tt, made with ngspice while the circuit was chosen and not kept in the project, the complement taken from one chain put the bottom plates 1.5 ns apart. The NMOS switch of the rising plate was then still on and returned charge to VDD, and the droop was 0.38 V.

The top plates cross each other at every clock edge, and for a fraction of a nanosecond both PMOS switches conduct, so VOUT gives some charge back to the falling plate. Narrow switches keep this small. In the same trial runs, 100 um switches gave 83 mV of droop without load and 20 um switches gave 16 mV.

## Sizing

`bin/pamsize size pump sky130` sizes the pump from `specs/pump.tcl` on the SKY130 tables at the pump's corners: tt, ss_hot and ff_cold of the specification and the crossing ss_cold_rclow (ss, -40 C, 1.62 V, low capacitors) of `signoff/pump_sky130.toml`. Every lookup passes VSB, and the crossing uses the tables of the LDO's ss_cold_rchigh corner, which has the same process and temperature.

Each flying capacitor gives I/(2f) of charge in its half period, so the gate of the opposite charge switch falls by a' = I/(2 f Cfly) by the end of it. The charge switch has its source at VDD and its body at VSS, so the sizing step requires

    a' <= VDD - Vth(VSB = VDD) - switch_margin

at every corner, with switch_margin 0.1 V. The threshold is read from the NMOS table at VSB = VDD. The rule binds at ss_cold_rclow, where the threshold is highest (1.266 V) and the supply and capacitance lowest. Seven units of 30 um by 30 um give 11.26 pF there and a' = 0.222 V against 0.254 V, and six would give 0.259 V. Seven units are a reasonable area, so the charge switch and its gate drive were kept as drawn. With VSB = 0 the same rule would ask for three units, and the switch would then stay below threshold at ss_cold_rclow.

The switches and drivers are then sized for the settling of each half period. The series resistance of a half period (the switch and the driver transistor in the same path) must leave less than `settling` (5%) of the error at its end, so R <= 1/(2 f Cfly ln(1/0.05)). The driver takes a quarter of that and the switch the rest. The on-resistance of each is read from the tables at 50 mV across it, with the gate drive VDD - a' for the switches and VDD for the drivers. The widest corner sets each device, and the second inverter of each chain drives its bottom driver at a fan-out of four. Finally the predicted droop and ripple at 50 uA must lie under the design targets of 0.3 V and 30 mV at every corner, or another flying capacitor unit is added.

| Part | Size (sizes file of this release) |
|---|---|
| Flying capacitors | 7 units of 30 x 30 um a side, 12.73 pF at tt |
| Charge switches | 2 units of 10/0.5 um a side |
| Transfer switches | 4 units of 10/0.5 um a side |
| Bottom drivers | 3 NMOS and 8 PMOS units of 10/0.5 um a side |
| Second inverters | 1 NMOS and 2 PMOS units of 10/0.5 um |
| Well switches | 3 units of 2/0.5 um a side |
| Small inverters and latch | 1/0.5 um NMOS, 2.5/0.5 um PMOS |

The well switches carry only the charge of the well. The well must follow a rising top plate within its edge, so the sizing step adds 2 um units until the on-resistance of the switch (at VSG = VDD and 50 mV, from the tables) times the well's junction capacitance is at most a third of the edge time at every corner. The junction capacitance counts the drains and sources of every transfer and well switch unit at 0.78 fF/um2 and 0.03 fF/um of perimeter (`junction_area` and `junction_perimeter` in the pump's entry of `kits/sky130.tcl`, the bottom and sidewall capacitances of the kit's pfet_g5v0d10v5 model card at tt). Three units give 53.1 fF and ratios of 0.19 (ss_cold_rclow) to 0.28 (ss_hot), where two units give 0.34 to 0.40 at tt, ss_hot and ff_cold. The gates of the well switches add to the top plates' Cp.

## Start-up

While VDD ramps from 0 V and VOUT still holds its 100 pF near ground, a top plate can rise faster than the well that holds its p+ regions. A forward-biased p+ to n-well junction is the emitter of a vertical PNP whose collector is the substrate, so it injects holes beside whatever sits next to the pump. The same ramp can take a plate node below ground, which forward biases an n+ region to the substrate. The project's own row `forward_bias` holds the largest forward bias of any junction of the pump at most 0.3 V while VDD ramps from 0 V in 1 us with the clock running, at every pump corner, at 0 A and at 50 uA (the start-up bench is described under Testbench). The row is missed at every corner, with 0.39 V to 0.49 V.

### Where the forward bias comes from

At first every inverter of the two clock chains works in weak inversion, and the latch holds both chains near the middle, so both bottom plates sit at about 0.4 V and the uncharged flying capacitors carry the top plates with them. At about 1.1 V of supply (0.7 us into the ramp at ss_cold_rclow) the chains resolve: one bottom plate rises by about 0.6 V in 12 ns, and its top plate follows. The well switch that should carry the well along has only the difference between the two plates on its gate, about 0.9 V, which is under its threshold at -40 C, so the p+ source of the transfer switch charges the well as a diode, and does so at 0.4 V to 0.5 V. Shortly after, while the flying capacitors are still far from their working charge, the bottom plate BB is pulled below ground through its capacitor, by 0.33 V at tt and up to 0.44 V at ss_cold_rclow, which forward biases the drains of its driver's NMOS to the substrate.

### Attempts

Each attempt was run in a scratch copy of the start-up deck (the same ramp, clock and load, 0.1 ns maximum step, VOUT at 0 A) on a netlist edited from that of commit ea12a13, at tt, ff_cold and ss_cold_rclow, with ss_hot added for attempts 2 and 3 and the clock hold, and the first row at tt and ff_cold only. The figures are the largest forward bias in the well and over the substrate.

| Netlist | Well (V) | Substrate (V) |
|---|---|---|
| Transfer wells at VOUT (706b903) | 1.05 to 1.13 | 0.28 to 0.34 |
| Attempt 1: each transfer switch in its own well, switched to the higher of its top plate and VOUT by two cross-connected 2/0.5 um PMOS (with a 5 um or 8 um square MIM from each well to its bottom plate: 0.49 to 0.73) | 0.69 to 0.80 | 0.32 to 0.43 |
| Attempt 2: one well for both transfer switches, held at the higher top plate by well switches of 0.42, 2, 10 and 4 x 10 um (this release, 3 x 2 um) | 0.41 to 0.50, at every width | 0.10 to 0.50 |
| Attempt 3: the shared well with a 1 Mohm resistor to VDD that keeps it near VDD before the chains resolve (200 kohm gave 0.40 to 0.60 V) | 0.22 to 0.43 (ss_hot to ss_cold_rclow) | 0.11 to 0.44 |
| Attempt 4: the shared well with a PMOS capacitor from each top plate to it (gate on the plate, 10/5, 10/10 and 20/10 um), to carry the well up with the rising plate | 0.33 to 0.50 | 0.12 to 0.61 |
| The shared well with a diode-connected 2/0.5 or 10/0.5 um PMOS from VDD to keep it near VDD | 0.26 to 0.46 | 0.11 to 0.44 |
| Attempt 5: the shared well with an ideal 0.5 pF or 2 pF capacitor from VDD, which carries the well up with the supply before the chains resolve | 0.19 to 0.45 | 0.08 to 0.35 |
| The shared well with an ideal hold of the clock until VDD reaches 1.45 V (a test of the cause, not a circuit) | 0.39 to 0.49 | 0.11 to 0.46 |

The width of the well switch does not matter, because its gate drive and not its size is short at the moment the chains resolve. The resistor precharges the well before that moment, but between plate peaks it drains the well towards VDD, by about 1.5 V in a half period at 1 Mohm, and a resistor large enough to avoid that (16 Mohm or more) lags the supply ramp by more than a volt. Holding the clock did not help, because the chains resolve from the supply ramp alone. The plate capacitors couple the well to both plates, which move in antiphase, so the well still stays behind the rising plate, and the added load moved the largest well bias into steady pumping (2 us to 3.4 us) and took a bottom plate further below ground. The diode from VDD does not hold the well up either: in a DC sweep of one 10/0.5 um device at ss and -40 C, its 2.9 um2 p+ source carried 5 nA into the well at 0.6 V of forward bias, so the well lags the supply by about 0.6 V, and that junction is then forward biased itself. A 10 us ramp instead of 1 us gave 0.33 V to 0.44 V in the well on attempt 2, so the ramp rate is not the cause either.

Attempt 5 removes the event at the resolve (0.49 V to 0.20 V at ss_cold_rclow) and shows the second one. While VOUT is still low, each clock edge raises the peak of the top plates by a few hundred millivolts, and at the edge where the rising bottom plate leads the falling one (by about 0.3 ns at tt), the rising plate stands 0.29 V to 0.45 V above the well for a fraction of a nanosecond before the falling plate gives the well switch its gate drive. That event sets 0.43 V at tt and 0.45 V at ss_hot, 1.1 us into the run, and 0.43 V at ff_cold at 2.0 us.

The row is therefore missed and stands in `signoff/pending` with these attempts. The next design must carry the well up with the supply before the chains resolve (as attempt 5 does), must not let the rising plate lead the falling one while VOUT builds up, and must keep the bottom plates above ground while the flying capacitors charge. It is a change of the pump's circuit and gets its own review first.

## Prediction

The sizing step predicts the droop, the ripple and the efficiency at 0, 10, 25 and 50 uA at each corner and writes them to `build/sky130/pump.predict`, with the terms behind them. `make check-predict` predicts again from the sizes on disk into `build/sky130/check_predict/pump.predict`.

### Droop

With e1 and e2 the errors left at the end of the charge and transfer half periods, e = exp(-1/(2 f R Cfly)), a flying capacitor that gives Q = I/(2f) each cycle needs

    droop = VDD Cp/(Cfly + Cp) + I/(2 f Cfly) (1 - e1 e2)/((1 - e1)(1 - e2)) - mean output rise

below 2 VDD. Cp is the capacitance that the top plate carries besides its flying capacitor, taken as twice the gate capacitance of the two switches that it drives, because those gates sit over channels tied to the other top plate, which moves the other way. The output rises while the transfer current, falling with the time constant R2 Cfly Cload/(Cfly + Cload), exceeds the load, and falls after it, and the mean of that rise lifts the average output. The crossover below is left out of the droop, which agrees within 11% at every corner and load without it.

### Refusal

The gate of the charge switch falls by a' = I/(2 f Cfly) over its half period, so once a' reaches VDD - Vth(VSB = VDD) the switch is off at the end of it and the settling model no longer holds. The prediction then refuses the point and names the corner, the load and the clock frequency, and the prediction file shows the row as not solved, as in this line for 100 uA at ss_cold_rclow.

    # ss_cold_rclow 100 uA not solved: corner ss_cold_rclow, 100 uA, clock 10 MHz: a' = I/(2 f Cfly) = 0.444 V reaches VDD - Vth(VSB = VDD) = 0.354 V, where the charge switch no longer turns on and the model does not hold

With this release's sizes a' reaches VDD - Vth(VSB = VDD) at 163 uA at tt, 151 uA at ss_hot, 178 uA at ff_cold and 79.7 uA at ss_cold_rclow.

Note that just below that load the model still gives a number, and it is far too high, because it takes the switch's resistance at the end of the half period for the whole of it. At ss_cold_rclow it predicts 0.635 V of droop at 75 uA and 0.91 V at 79.6 uA, where ngspice gives 0.384 V at 75 uA and 0.421 V at 79 uA. These two ngspice figures come from a scratch copy of the prediction deck at those loads, on the netlist with junction geometry, and are not part of the check.

### Ripple and the crossover

The top plates cross at every clock edge. While they cross, a transfer switch whose gate (the other plate) is already a threshold below VOUT conducts from VOUT back into its own plate whenever that plate lies below VOUT. VOUT dips by the charge Qx returned at the edge over Cload, and the rising plate then gives the load's charge and Qx back over the half period. The prediction builds Qx from three parts of the circuit:

- The edge time is the time that the PMOS of the second inverter takes to carry the gate charge of the bottom-plate driver, VDD (Cgg,n Wn + Cgg,p Wp) / I, with I its mean current between VDS = VDD and VDD/2. It gives 515 ps at tt, 693 ps at ss_hot, 360 ps at ff_cold and 887 ps at ss_cold_rclow.
- Chain B takes its clock through the complement inverter, one stage more than chain A, so the two plates do not move together. Each stage is taken to switch in C VDD/(2 I), with C the gates it drives (the top plate's Cp for a driver) and I the mean current of the device that pulls its output. The sum over each chain gives the time by which the falling plate leads the rising one, 92 ps when CLK rises and -23 ps when it falls at tt.
- The plates are moved in antiphase over the edge time, the high one from VOUT and the low one from VDD, each by VDD Cfly/(Cfly + Cp), with the lead between them. The current of each transfer switch is read from the PMOS table at each of 100 steps and summed over the edge.

A falling plate that leads keeps the other plate low, so both switches conduct backwards for longer. At tt the same integral gives 262 fC with the falling plate 100 ps ahead, 103 fC for an aligned edge and 23 fC with it 100 ps behind. The ripple is the larger dip of the two edges plus the larger rise above the level before its edge, where the rise follows the transfer current of the RC model above with the load's charge and Qx (1 + Cfly/Cload). Without load it is the larger dip, Qx/Cload.

In ngspice the no-load ripple has the same source. The scratch runs described under Efficiency show the falling plate leading by 85 ps at tt and 223 ps at ss_cold_rclow when CLK rises, and a dip of 1.37 mV at tt and 2.51 mV at ss_cold_rclow at that edge. The other edge, where the rising plate leads, adds a smaller bump of channel charge, which the model leaves out.

### Attempts at the forward bias

The ripple model was brought inside 30% in two attempts, each held against a check-predict run of the four loads on the netlist with junction geometry and this release's sizes. Both runs gave the same ngspice figures. The errors are (predicted - ngspice) / ngspice at the worst corner of each load.

| Model | Change | 0 uA | 10 uA | 25 uA | 50 uA |
|---|---|---|---|---|---|
| Previous | no crossover | not predicted | -49% (ss_cold_rclow) | -30% (ss_cold_rclow) | -29% (ss_cold_rclow) |
| Attempt 1 | crossover of both transfer switches over an aligned edge, edge time from the second inverter | -84% (ss_cold_rclow) | -43% (ss_cold_rclow) | -28% (ss_cold_rclow) | -28% (ss_cold_rclow) |
| Attempt 2 | lead of the falling plate from the stage delays of both chains, at each edge | -20% (ss_hot) | +17% (tt) | +8% (tt) | -20% (ss_cold_rclow) |

Attempt 1 under-predicted most where the supply is lowest and the PMOS threshold highest, because an aligned edge leaves little overlap there, while ngspice showed the largest dip at ss_cold_rclow. Attempt 2 is the model of this release.

### Efficiency

The efficiency is the output power over the power of VDD and CLK. Each cycle VDD gives the load's charge twice, once through the charge switches and once through the drivers. The drivers also swing the top plates' Cp, the bottom plates' parasitic and Qx of both edges, the second inverters charge the drivers' gates and the latch, and the first inverters and the complement inverter charge the gates of the next stage. The MIM model of SKY130 has no bottom-plate capacitance and `kits/sky130.tcl` gives none, so that part is zero on the schematic. CLK drives gates straight from its source, which takes back on the falling edge what it gave on the rising one, and is left out.

The gap between VOUT/(2 VDD) and the efficiency at 50 uA is split below into its parts, in percentage points. The split was made at 706b903, before the well switches, which add their gates to the drivers' load and took the simulated efficiency at 50 uA down by 0.5 to 0.9 points. The ngspice parts come from the supply current of each group of devices, measured in a scratch copy of the prediction deck whose netlist gives each group its own 0 V source and which saves those currents (netlist with junction geometry, 15 us to 20 us of the run). The charge switches carry the load current and no more, and CLK takes under 0.1 uW, so neither appears. The predicted parts and efficiency in this table come from the check-predict run of 706b903.

| Corner | VOUT/(2 VDD), ngspice / predicted | Drivers beyond the load, ngspice / predicted (Cp, Qx) | Second inverters, ngspice / predicted | First inverters and latch, ngspice / predicted | Efficiency, ngspice / predicted |
|---|---|---|---|---|---|
| tt | 94.1% / 94.0% | 6.84 / 6.84 (5.47, 1.37) | 5.59 / 5.23 | 1.84 / 1.47 | 79.8% / 80.5% |
| ss_hot | 93.9% / 93.8% | 6.73 / 5.75 (4.88, 0.87) | 4.95 / 4.66 | 1.74 / 1.31 | 80.4% / 82.1% |
| ff_cold | 94.0% / 93.8% | 7.01 / 7.36 (6.03, 1.33) | 6.24 / 5.79 | 2.00 / 1.63 | 78.7% / 79.0% |
| ss_cold_rclow | 92.5% / 92.2% | 6.02 / 6.14 (4.77, 1.37) | 4.87 / 4.57 | 1.41 / 1.28 | 80.2% / 80.2% |

The drivers' part also holds the current that flows straight through each driver while it switches and the charge of its own drain junctions, which the model does not separate.

### Comparison

`make check-predict` runs `benches/predict_pump.sp`, which holds the same circuit and measures as `benches/pump.sp` and runs the four loads in turn in one ngspice process. It compares the droop and the ripple at every load within 30%, and requires the droop to rise from 25 uA to 50 uA in both the prediction and the simulation. The efficiency at 50 uA is a stretch comparison within 5 percentage points, printed but never failing the check. A refused row fails its comparisons.

These figures come from a `make check-predict KIT=sky130 BLOCKS=pump` run of the sizes and netlist of commit ea12a13, with the well switches and every MOS's junction geometry. Every comparison passed, and every efficiency met its stretch (78.1% to 79.9% simulated, 78.4% to 81.6% predicted). With the transfer wells at VOUT, at 706b903, the no-load ripple at ss_hot was 2.03 mV and the droop at 50 uA 198.8 mV there.

| Corner | Load (uA) | Droop, predicted / ngspice (mV) | Ripple, predicted / ngspice (mV) |
|---|---|---|---|
| tt | 0 | 29.2 / 31.0 | 2.34 / 2.39 |
| tt | 10 | 66.9 / 67.3 | 4.76 / 4.31 |
| tt | 25 | 123.6 / 122.2 | 8.40 / 8.08 |
| tt | 50 | 218.4 / 215.0 | 14.08 / 14.22 |
| ss_hot | 0 | 22.8 / 25.7 | 1.63 / 2.12 |
| ss_hot | 10 | 57.5 / 60.0 | 3.46 / 3.30 |
| ss_hot | 25 | 110.3 / 112.0 | 6.19 / 6.19 |
| ss_hot | 50 | 202.1 / 201.4 | 10.31 / 10.97 |
| ff_cold | 0 | 37.2 / 40.0 | 2.43 / 2.34 |
| ff_cold | 10 | 79.7 / 80.8 | 5.43 / 5.08 |
| ff_cold | 25 | 143.5 / 141.6 | 9.94 / 9.56 |
| ff_cold | 50 | 250.0 / 242.0 | 17.17 / 16.87 |
| ss_cold_rclow | 0 | 28.9 / 30.0 | 2.95 / 3.38 |
| ss_cold_rclow | 10 | 71.9 / 72.2 | 4.95 / 5.46 |
| ss_cold_rclow | 25 | 137.0 / 136.6 | 7.87 / 8.98 |
| ss_cold_rclow | 50 | 254.2 / 248.1 | 11.24 / 14.28 |

The no-load ripple depends on the netlist and on the solver more than the other figures. Before the junction geometry was added, ngspice gave 1.76 mV at tt, 1.71 mV at ss_hot, 1.62 mV at ff_cold and 2.72 mV at ss_cold_rclow, and the model, which does not see the junctions, would have been 32% high at tt and 50% high at ff_cold. In a scratch copy of the prediction deck at tt on the netlist with junctions, a maximum step of 0.05 ns and a reltol of 1e-5 gave 2.25 mV, against 2.13 mV with the deck's own settings.

Halving the resistance of both switches moves the predicted droop by at most 5.3% (ss_hot, 50 uA), because the switches settle to 5% in each half period, so the droop comparison cannot tell such a prediction from the right one (test pump-9.2).

## Testbench

`benches/pump.sp` clocks the pump at 10 MHz with 1 ns edges, loads VOUT with the load current and 100 pF, and starts VOUT 0.2 V under twice VDD. It solves its operating point by Newton's method alone (doc/sizing.md), runs an 8 us transient with the trapezoidal rule and a fixed maximum step of 0.2 ns, and reads the last 2 us, 20 clock periods. The 20 us run of commit 706b903 gave the same droop, ripple and efficiency to within 1 uV of ripple (doc/ci_budget.md). It prints the droop (twice the mean VDD less the mean VOUT, in V), the ripple (VOUT peak to peak, in mV), the efficiency (output power over the power of VDD and CLK, in %) and the settling. The settling is the change of the mean VOUT from the window of 4 us to 6 us to that of 6 us to 8 us, over the ripple. The `settling` row holds it to at most 0.1 at 0 and 50 uA, so that the other figures are read from a settled output. `benches/predict_pump.sp` prints the same figures for each of its loads (`settling_1` to `settling_4`).

Note that an ngspice measure rounds its result to 7 digits, which is 1 uV at VOUT and would leave the difference of two window means at 0 for a settled pump. Both decks therefore take the two means as one integral of VOUT less its mean, with the sign of each window.

### Start-up

`benches/pump_startup.sp` ramps VDD from 0 V to its corner value in 1 us and clocks the pump from 0.25 us, with CLK scaled by VDD so that it stays at VDD levels during the ramp. VOUT starts at 0 V. The load is a resistor that draws the load current at twice VDD, because a current sink would pull VOUT below ground while VDD is 0 V. The bench runs 4 us with a fixed maximum step of 0.1 ns and prints the largest forward bias of any junction of the pump (`forward_bias`), the largest of each group below, the time of the peak (`forward_time`) and VOUT at 4 us (`vout_end`).

| Figure | Junctions |
|---|---|
| `forward_well` | TA, TB and VOUT (p+) over WELL |
| `forward_substrate` | TA, TB, BA, BB, A1, A2, B1, B2, CKB (n+) and WELL over the substrate at VSS |
| `forward_vdd_well` | BA, BB, A1, A2, B1, B2 and CKB (p+ of the inverters' PMOS) over VDD |

The `forward_bias` row allows at most 0.3 V. On the netlist of ea12a13 it is missed at every corner, from 0.390 V at ss_hot to 0.493 V at ss_cold_rclow, with the same figure at 0 and 50 uA. The peak is always in the shared well, with a top plate above WELL (TA at tt, TB at the other corners) between 0.51 us and 0.70 us, while VDD is still ramping. Scratch copies of these runs that print the extreme of each node show that the substrate group alone would also miss the row, because the bottom plate BB falls 0.33 V (tt), 0.42 V (ff_cold) and 0.44 V (ss_cold_rclow) below ground. At ss_hot it falls 0.10 V, and CKB at 0.14 V is the largest substrate bias there.

### Integration method

The pump decks were run at tt and 50 uA with the trapezoidal rule and with Gear, each at the deck's 0.2 ns step and at 0.1 ns, with the 20 us run and the 15 us to 20 us windows that the deck had before it was shortened. The runs were made with `signoff sim signoff/pump_sky130.toml pump --schematic --corner tt --samples 0 --at iload=50u` on copies of `benches/pump.sp` that differ only in the method and the step, on the netlist of commit ea12a13. Run times are those of one ngspice process with one thread, with up to four runs at once on an eight-core machine.

| Method | Step | Droop (mV) | Ripple (mV) | Efficiency (%) | Settling | Run time (s) |
|---|---|---|---|---|---|---|
| Trapezoidal | 0.2 ns | 214.99 | 14.225 | 79.267 | 6.8e-6 | 22.3 |
| Trapezoidal | 0.1 ns | 216.63 | 14.499 | 78.962 | 9.4e-7 | 42.7 |
| Gear | 0.2 ns | 217.14 | 14.578 | 79.069 | 1.1e-5 | 24.5 |
| Gear | 0.1 ns | 215.97 | 14.498 | 79.104 | 1.2e-5 | 41.4 |

At 50 uA, halving the step moved the trapezoidal figures by +0.76% (droop), +1.93% (ripple) and -0.31 points (efficiency), and the Gear figures by -0.54%, -0.55% and +0.04 points. With a 0.05 ns step both methods agree (droop 216.55 mV and 216.56 mV, ripple 14.539 mV and 14.538 mV, efficiency 78.98% and 78.97%), and Gear at 0.2 ns is within 0.3% of them where the trapezoidal rule is 2.2% low in ripple.

Without load the order is reversed. The same runs at 0 A gave the following.

| Method | Droop at 0.2 / 0.1 / 0.05 ns (mV) | Ripple at 0.2 / 0.1 / 0.05 ns (mV) |
|---|---|---|
| Trapezoidal | 30.99 / 30.41 / 30.60 | 2.390 / 2.377 / 2.423 |
| Gear | 31.98 / 29.70 / 30.67 | 2.511 / 2.319 / 2.432 |

Here halving the step moved Gear's droop by 7.1% and its ripple by 7.6%, and the trapezoidal rule's by 1.9% and 0.5%. Gear at 0.2 ns is 4.3% high in no-load droop and 3.3% high in no-load ripple against the 0.05 ns runs, where the trapezoidal rule is within 1.4%. Over both loads the trapezoidal figures move by at most 1.9% when the step is halved, against 7.6% for Gear, so both pump decks keep the trapezoidal rule at 0.2 ns. Every difference is far inside the rows and the 30% of the prediction check.

## Sign-off figures

`signoff run signoff/pump_sky130.toml` on the schematic of commit ea12a13 with the benches of this release (the 8 us run), four corners. The droop, ripple and settling rows are met on the schematic and stay open in `signoff/pending` until the pump has a layout. The forward-bias row is missed and stands there with its attempts (Start-up above).

| Row | Limit | Worst | Where |
|---|---|---|---|
| droop | at most 0.4 V | 0.248 V | ss_cold_rclow, 50 uA |
| ripple | at most 40 mV | 16.9 mV | ff_cold, 50 uA |
| settling (own row) | at most 0.1 | 7.3e-4 | ss_cold_rclow, 50 uA |
| forward_bias (own row) | at most 0.3 V | 0.493 V, missed | ss_cold_rclow |
| efficiency (stretch) | none | 78.1% to 79.9% | |
| area (stretch) | none | not measured, no layout | |

The crossing study of the pump is in doc/crossings.md.
