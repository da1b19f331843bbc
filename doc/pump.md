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

With e1 and e2 the errors left at the end of the charge and transfer half periods, e = exp(-1/(2 f R Cfly)), a flying capacitor that gives Q = I/(2f) each cycle needs

    droop = VDD Cp/(Cfly + Cp) + I/(2 f Cfly) (1 - e1 e2)/((1 - e1)(1 - e2)) - mean output rise

below 2 VDD. Cp is the capacitance that the top plate carries besides its flying capacitor, taken as twice the gate capacitance of the two switches that it drives, because those gates sit over channels tied to the other top plate, which moves the other way. The output rises while the transfer current, falling with the time constant R2 Cfly Cload/(Cfly + Cload), exceeds the load, and falls after it. The peak of that rise, in units of I/(2 f (Cfly + Cload)), is the ripple, and its mean lifts the average output. With no resistance the ripple is I/(2 f (Cfly + Cload)), 22 mV at tt, and the switch resistance brings it to 13 mV.

The model leaves out the crossover at each clock edge. It therefore predicts no ripple at no load, and this figure is not compared (it stands in `signoff/pending`). The crossover ripple also explains most of the ripple under-estimate at 50 uA, which is 28% at ss_cold_rclow, close to the 30% tolerance. The droop without load agrees within 22%, although the crossover loss is left out, because the doubled gate capacitance over-counts gates that turn off during the edge.

`make check-predict` compares the droop at 0 and 50 uA and the ripple at 50 uA with the pump testbench on the schematic, each within 30%. It runs benches/predict_pump.sp, which holds the same circuit and measures as benches/pump.sp and runs both loads in one ngspice run. These figures come from the check-predict run of this release's sizes.

| Corner | Droop 0 uA, predicted / ngspice (mV) | Droop 50 uA (mV) | Ripple 50 uA (mV) | Ripple 0 uA, ngspice (mV) |
|---|---|---|---|---|
| tt | 26.7 / 22.0 | 215.8 / 210.8 | 12.7 / 14.4 | 1.76 |
| ss_hot | 20.8 / 19.6 | 200.1 / 195.7 | 9.4 / 10.7 | 1.71 |
| ff_cold | 33.9 / 27.9 | 246.8 / 233.0 | 15.8 / 16.8 | 1.62 |
| ss_cold_rclow | 26.4 / 24.1 | 251.7 / 240.5 | 10.0 / 13.9 | 2.72 |

## Testbench

`benches/pump.sp` clocks the pump at 10 MHz with 1 ns edges, loads VOUT with the load current and 100 pF, and starts VOUT 0.2 V under twice VDD. It solves its operating point by Newton's method alone (doc/sizing.md), runs a 20 us transient with a fixed maximum step of 0.2 ns and reads the last 5 us. It prints the droop (twice the mean VDD less the mean VOUT, in V), the ripple (VOUT peak to peak, in mV) and the efficiency (output power over the power of VDD and CLK, in %). At tt a 0.1 ns step moved the droop by 0.5% and the ripple by 1.6%, and took twice as long.

## Sign-off figures

`signoff run signoff/pump_sky130.toml` on the schematic, four corners. Each row is met on the schematic, and the droop and ripple rows stay open in `signoff/pending` until the pump has a layout.

| Row | Limit | Worst | Where |
|---|---|---|---|
| droop | at most 0.4 V | 0.240 V | ss_cold_rclow, 50 uA |
| ripple | at most 40 mV | 16.8 mV | ff_cold, 50 uA |
| efficiency (stretch) | none | 80.5% to 82.1% | |
| area (stretch) | none | not measured, no layout | |

The crossing study of the pump is in doc/crossings.md.
