# Charge-pump doubler

The doubler `pamsize_pump` is sized on SKY130 at netlist level. `make` writes its sizes, predictions and netlist (`build/sky130/pump.sizes`, `build/sky130/pump.predict`, `build/sky130/pamsize_pump.spice`), `make check-predict` holds the predictions against ngspice, and `signoff run signoff/pump_sky130.toml` holds its rows on the schematic. Its layout belongs to a later release, so the droop and ripple rows stand in `signoff/pending` until they can be held on an extracted netlist.

## Circuit

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V |
| CLK | input | 10 MHz at VDD levels |
| VOUT | output | About twice VDD, 0 to 50 uA into 100 pF |
| VSS | ground | Ground and substrate |

Two flying MIM capacitors (top plates TA and TB) are driven at their bottom plates (BA and BB) in antiphase. A cross-coupled NMOS pair charges each top plate from VDD while its bottom plate is low, and a cross-coupled PMOS pair with its n-well at VOUT passes the high top plate to VOUT. Every device is thick-oxide, because a gate sees up to twice VDD.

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
| Small inverters and latch | 1/0.5 um NMOS, 2.5/0.5 um PMOS |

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

### Attempts

The ripple model was brought inside 30% in two attempts, each held against a check-predict run of the four loads on the netlist with junction geometry and this release's sizes. Both runs gave the same ngspice figures. The errors are (predicted - ngspice) / ngspice at the worst corner of each load.

| Model | Change | 0 uA | 10 uA | 25 uA | 50 uA |
|---|---|---|---|---|---|
| Previous | no crossover | not predicted | -49% (ss_cold_rclow) | -30% (ss_cold_rclow) | -29% (ss_cold_rclow) |
| Attempt 1 | crossover of both transfer switches over an aligned edge, edge time from the second inverter | -84% (ss_cold_rclow) | -43% (ss_cold_rclow) | -28% (ss_cold_rclow) | -28% (ss_cold_rclow) |
| Attempt 2 | lead of the falling plate from the stage delays of both chains, at each edge | -20% (ss_hot) | +17% (tt) | +8% (tt) | -20% (ss_cold_rclow) |

Attempt 1 under-predicted most where the supply is lowest and the PMOS threshold highest, because an aligned edge leaves little overlap there, while ngspice showed the largest dip at ss_cold_rclow. Attempt 2 is the model of this release.

### Efficiency

The efficiency is the output power over the power of VDD and CLK. Each cycle VDD gives the load's charge twice, once through the charge switches and once through the drivers. The drivers also swing the top plates' Cp, the bottom plates' parasitic and Qx of both edges, the second inverters charge the drivers' gates and the latch, and the first inverters and the complement inverter charge the gates of the next stage. The MIM model of SKY130 has no bottom-plate capacitance and `kits/sky130.tcl` gives none, so that part is zero on the schematic. CLK drives gates straight from its source, which takes back on the falling edge what it gave on the rising one, and is left out.

The gap between VOUT/(2 VDD) and the efficiency at 50 uA is split below into its parts, in percentage points. The ngspice parts come from the supply current of each group of devices, measured in a scratch copy of the prediction deck whose netlist gives each group its own 0 V source and which saves those currents (netlist with junction geometry, 15 us to 20 us of the run). The charge switches carry the load current and no more, and CLK takes under 0.1 uW, so neither appears. The predicted parts and efficiency come from the check-predict run named under Comparison.

| Corner | VOUT/(2 VDD), ngspice / predicted | Drivers beyond the load, ngspice / predicted (Cp, Qx) | Second inverters, ngspice / predicted | First inverters and latch, ngspice / predicted | Efficiency, ngspice / predicted |
|---|---|---|---|---|---|
| tt | 94.1% / 94.0% | 6.84 / 6.84 (5.47, 1.37) | 5.59 / 5.23 | 1.84 / 1.47 | 79.8% / 80.5% |
| ss_hot | 93.9% / 93.8% | 6.73 / 5.75 (4.88, 0.87) | 4.95 / 4.66 | 1.74 / 1.31 | 80.4% / 82.1% |
| ff_cold | 94.0% / 93.8% | 7.01 / 7.36 (6.03, 1.33) | 6.24 / 5.79 | 2.00 / 1.63 | 78.7% / 79.0% |
| ss_cold_rclow | 92.5% / 92.2% | 6.02 / 6.14 (4.77, 1.37) | 4.87 / 4.57 | 1.41 / 1.28 | 80.2% / 80.2% |

The drivers' part also holds the current that flows straight through each driver while it switches and the charge of its own drain junctions, which the model does not separate.

### Comparison

`make check-predict` runs `benches/predict_pump.sp`, which holds the same circuit and measures as `benches/pump.sp` and runs the four loads in turn in one ngspice process. It compares the droop and the ripple at every load within 30%, and requires the droop to rise from 25 uA to 50 uA in both the prediction and the simulation. The efficiency at 50 uA is a stretch comparison within 5 percentage points, printed but never failing the check. A refused row fails its comparisons.

These figures come from the check-predict run of this release's sizes on the netlist that gives every MOS its junction geometry. Every comparison passed, and every efficiency met its stretch.

| Corner | Load (uA) | Droop, predicted / ngspice (mV) | Ripple, predicted / ngspice (mV) |
|---|---|---|---|
| tt | 0 | 26.7 / 27.2 | 2.33 / 2.13 |
| tt | 10 | 64.4 / 63.7 | 4.75 / 4.05 |
| tt | 25 | 121.0 / 118.9 | 8.40 / 7.80 |
| tt | 50 | 215.8 / 212.1 | 14.08 / 14.15 |
| ss_hot | 0 | 20.8 / 23.2 | 1.63 / 2.03 |
| ss_hot | 10 | 55.5 / 57.5 | 3.46 / 3.17 |
| ss_hot | 25 | 108.3 / 109.6 | 6.19 / 6.13 |
| ss_hot | 50 | 200.1 / 198.8 | 10.31 / 11.01 |
| ff_cold | 0 | 33.9 / 35.5 | 2.43 / 2.07 |
| ff_cold | 10 | 76.5 / 76.3 | 5.43 / 4.82 |
| ff_cold | 25 | 140.3 / 136.8 | 9.93 / 9.35 |
| ff_cold | 50 | 246.8 / 238.0 | 17.17 / 16.72 |
| ss_cold_rclow | 0 | 26.4 / 25.5 | 2.93 / 2.74 |
| ss_cold_rclow | 10 | 69.4 / 67.8 | 4.93 / 4.89 |
| ss_cold_rclow | 25 | 134.5 / 132.2 | 7.85 / 8.46 |
| ss_cold_rclow | 50 | 251.7 / 242.8 | 11.23 / 14.01 |

The no-load ripple depends on the netlist and on the solver more than the other figures. Before the junction geometry was added, ngspice gave 1.76 mV at tt, 1.71 mV at ss_hot, 1.62 mV at ff_cold and 2.72 mV at ss_cold_rclow, and the model, which does not see the junctions, would have been 32% high at tt and 50% high at ff_cold. In a scratch copy of the prediction deck at tt on the netlist with junctions, a maximum step of 0.05 ns and a reltol of 1e-5 gave 2.25 mV, against 2.13 mV with the deck's own settings.

Halving the resistance of both switches moves the predicted droop by at most 5.3% (ss_hot, 50 uA), because the switches settle to 5% in each half period, so the droop comparison cannot tell such a prediction from the right one (test pump-9.2).

## Testbench

`benches/pump.sp` clocks the pump at 10 MHz with 1 ns edges, loads VOUT with the load current and 100 pF, and starts VOUT 0.2 V under twice VDD. It solves its operating point by Newton's method alone (doc/sizing.md), runs an 8 us transient with a fixed maximum step of 0.2 ns and reads the last 2 us, 20 clock periods. The output settles within 5 us at every corner and load (at ss_cold_rclow and 50 uA the mean over 4 us to 5 us lies 16 uV from the settled one), and the 20 us run of commit 706b903 gave the same droop, ripple and efficiency to within 1 uV of ripple (doc/ci_budget.md). It prints the droop (twice the mean VDD less the mean VOUT, in V), the ripple (VOUT peak to peak, in mV) and the efficiency (output power over the power of VDD and CLK, in %). At tt a 0.1 ns step moved the droop by 0.5% and the ripple by 1.6%, and took twice as long.

## Sign-off figures

`signoff run signoff/pump_sky130.toml` on the schematic, four corners. Each row is met on the schematic, and the droop and ripple rows stay open in `signoff/pending` until the pump has a layout.

| Row | Limit | Worst | Where |
|---|---|---|---|
| droop | at most 0.4 V | 0.240 V | ss_cold_rclow, 50 uA |
| ripple | at most 40 mV | 16.8 mV | ff_cold, 50 uA |
| efficiency (stretch) | none | 80.5% to 82.1% | |
| area (stretch) | none | not measured, no layout | |

The crossing study of the pump is in doc/crossings.md.
