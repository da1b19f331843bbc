# LDO sizing

`pamsize size ldo KIT` sizes the regulator from its specification, specs/ldo.tcl, on the kit's gm/ID tables (doc/tables.md). It writes build/KIT/ldo.sizes, from which the netlist and the layout are built, and build/KIT/ldo.predict with the figures that it expects at each corner and load. `make sizes` runs it for both kits.

## Specification

The specification is a Tcl file of key and value lines, read in a safe interpreter. Every value carries its unit, and a range is written as two values in braces. A missing or unknown key, a value without its unit, a swapped range and a divider whose output differs from `vout` by more than 0.1% stop the tool with the file, the line and what was expected, and nothing under build/ is written.

| Key | Value | Meaning |
|---|---|---|
| vin | 3.0 V to 3.6 V | input range |
| iload, cload | 0.1 mA to 10 mA, 100 pF | load |
| vout, vref, r1, r2 | 2.0 V, 1.2 V, 200 k, 300 k | output, reference and divider, checked as vref (1 + r1/r2) |
| dropout, ugf, phase_margin, iq | 200 mV, 1 MHz, 45 deg, 30 uA | the specification's limits |
| dropout_target | 150 mV | pass width design point |
| ugf_target | 1.2 MHz | lowest unity-gain frequency at 10 mA |
| pm_target | 55 deg | lowest predicted margin, 10 degrees kept for the poles that extraction adds |
| iq_stop | 27 uA | highest predicted quiescent current |
| vin_headroom | 1.9 V | input at which every branch must still work |
| extraction | 10% | allowance on the pass device's gate capacitance |

## Procedure

The rules are evaluated at the five corners of the kit's locked limits, with the resistor and capacitor values of each corner. The resistor and capacitor figures in kits/KIT.tcl were measured with ngspice on the kits' models. Note that SKY130's res_xhigh_po has almost no temperature coefficient in these models (24.97 k at 27 C, 24.94 k at 125 C for one 25 k unit), while SG13G2's rhigh falls to 0.79 of its 27 C value at 125 C. On SG13G2 the bias current therefore peaks at fs_hot.

1. The divider is made of equal 25 k units, 8 for R1 and 12 for R2, and the unit length comes from the kit's resistor data.
2. The bias current of the constant-gm reference is solved on the tables: VGS of the diode device at I equals VGS of the 8-unit device at I/8 with its source at I R, plus I R.
3. The pass width is solved at the input of the dropout point, VIN_d = Vout - 0.1 V + 150 mV, never at the corner's supply. The gate can be pulled no lower than the tail voltage plus the pair's saturation voltage, and the table's ID/W at that VSG and 150 mV of VSD gives the number of 10 um fingers for 10 mA plus the divider current. The widest corner is kept.
4. For 1, 2, 3 and more Miller capacitor units, the tail is given the fewest units that hold the unity-gain frequency at 10 mA, beta gm1 A2 / (2 pi (Cc (1 + A2) + Cg)), at 1.2 MHz or more at every corner. Cc includes the pass device's gate-drain capacitance, and A2 = gm_pass / (gds_pass + 1/(R1 + R2)), because the benches load the output with a current.
5. The zero resistor is taken from 0.51, 1, 1.5 and 2 um on SKY130 (0.5 um up on SG13G2) as the one that leaves the highest margin over every corner and all three loads. Longer resistors are not tried, because the loop model is not trusted there: with 6 um on SKY130 it predicted 96.6 degrees at ff_cold and 1 mA, where the schematic gave 76.8 degrees.
6. The first capacitor count at which every corner is predicted to keep 55 degrees at 0.1 mA and at most 27 uA of quiescent current is kept. Where no count up to 16 meets the three together, the tool stops and names the corners and figures in conflict.
7. Because the gate floor moves with the tail, steps 3 to 6 are repeated until the pass width no longer changes.

The plan placed the zero at the output pole at 1 mA and held that pole to 1.43 times the unity-gain frequency. Both rules were tried on the SKY130 tables. The zero at the output pole gave a 3.7 k resistor, which left 50.6 degrees at fs_hot and 0.1 mA with two capacitor units, and the pole rule alone could not see the zero. The margin is therefore held on the whole predicted loop.

## Predictions

For each corner and for 0.1 mA, 1 mA and 10 mA the tool predicts the DC loop gain, the poles at the pass gate (p1), the output (p2), the zero resistor (p3), the mirror and the feedback node, the zero, the unity-gain frequency and the phase margin, the quiescent current, at 10 mA the dropout, and the lowest input at which the bias and amplifier branches still work. The unity-gain frequency and margin come from the two-stage loop solved node by node (pass gate, the node between Rz and Cc, and the output) with the mirror and feedback poles as separate factors. The feedback pole takes half the pair's gate capacitance, because the tail moves with the input.

## Prediction check

`make check-predict` (or `bin/pamsize check-predict ldo KIT`) predicts again from build/KIT/ldo.sizes, runs the op, loop and dropout benches on the schematic netlist through `signoff sim` at the five corners, and prints one line for each comparison. The unity-gain frequency, the dropout and the quiescent current must lie within 30% of ngspice, and the phase margin within 10 degrees. The sense of the margin against load is compared between two loads only where their predicted margins differ by more than 20 degrees. A corner that cannot be predicted fails every comparison. `KIT=sky130 CORNERS=tt` narrows the check.

The tables below give predicted over simulated figures from the prediction check in the CI run of `.ci/run` at commit a3196e3 (a run by hand at 6a6d84e printed the same figures). All 60 comparisons on SKY130 and all 59 on SG13G2 passed (on SG13G2 the margins at 1 mA and 10 mA of sf_cold differ by less than 20 degrees, so that pair is not compared).

SKY130, 156 pass fingers, two 30 x 30 um capacitor units, 8 tail units, Rz of 2 um:

| Corner | UGF at 10 mA (MHz) | PM at 0.1 mA (deg) | PM at 1 mA (deg) | PM at 10 mA (deg) | Dropout (mV) | Iq (uA) |
|---|---|---|---|---|---|---|
| tt | 2.01 / 2.22 | 73.4 / 71.5 | 108 / 107 | 113 / 112 | 117 / 103 | 16.4 / 17.6 |
| ss_hot | 1.55 / 1.67 | 74.8 / 72.9 | 110 / 109 | 114 / 113 | 150 / 135 | 17.9 / 18.8 |
| ff_cold | 2.66 / 2.97 | 69.5 / 67.0 | 106 / 103 | 111 / 110 | 90.3 / 78.5 | 16.0 / 17.7 |
| sf_cold | 2.01 / 2.23 | 78.4 / 75.6 | 109 / 108 | 113 / 112 | 125 / 106 | 13.4 / 14.2 |
| fs_hot | 1.96 / 2.16 | 67.3 / 65.3 | 107 / 105 | 112 / 111 | 120 / 108 | 21.0 / 22.7 |

SG13G2, 123 pass fingers, three capacitor units, 6 tail units, Rz of 2 um:

| Corner | UGF at 10 mA (MHz) | PM at 0.1 mA (deg) | PM at 1 mA (deg) | PM at 10 mA (deg) | Dropout (mV) | Iq (uA) |
|---|---|---|---|---|---|---|
| tt | 1.52 / 1.58 | 68.6 / 66.0 | 91.9 / 89.2 | 97.3 / 94.7 | 110 / 92.6 | 15.9 / 17.2 |
| ss_hot | 1.36 / 1.39 | 66.2 / 64.0 | 92.0 / 89.4 | 97.5 / 95.0 | 149 / 125 | 20.0 / 20.9 |
| ff_cold | 1.95 / 2.06 | 65.8 / 62.9 | 89.8 / 86.8 | 96.1 / 93.4 | 86.5 / 71.2 | 16.6 / 18.6 |
| sf_cold | 1.30 / 1.36 | 75.5 / 72.7 | 93.7 / 91.1 | 97.8 / 95.3 | 87.4 / 73.2 | 11.5 / 12.7 |
| fs_hot | 1.91 / 1.97 | 58.0 / 55.7 | 88.1 / 85.3 | 96.1 / 93.4 | 148 / 122 | 26.7 / 28.2 |

## Known limits

- The rules hold the five locked corners only. The crossing corners of each signoff configuration are not yet in the sizing. On SG13G2, where rhigh falls to 0.60 of nominal at 125 C with bcs passives, the schematic draws 42.3 uA at fs_hot_rclow and keeps only 46.7 degrees there at 0.1 mA, so that design is not ready for layout. Its bias must change before the crossings can be met.
- The headroom is predicted for each branch on its own: the NMOS diode with the PMOS source above it, the PMOS diode with the 8-unit NMOS and the resistor below it, and the mirror side of the amplifier. The SKY130 LDO needs 1.44 V to 1.69 V and the SG13G2 LDO 1.36 V to 1.60 V, against the 1.9 V target. This figure is compared with the tables by hand in tests/ldo.test but not yet with a ramp bench in ngspice.
- The quiescent current model leaves out the start-up branch, which draws about 0.5 uA after start on SKY130.
- The predictions run pessimistic in UGF (2% to 11% low) and dropout (11% to 22% high) and optimistic in margin (2 to 3 degrees high at 0.1 mA), all well inside the check's tolerances.
