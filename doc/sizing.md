# LDO sizing

`pamsize size ldo KIT` sizes the regulator from its specification, specs/ldo.tcl, on the kit's gm/ID tables (doc/tables.md). It writes build/KIT/ldo.sizes, from which the netlist and the layout are built, and build/KIT/ldo.predict with the figures that it expects at each corner and load. `make sizes` runs it for both kits.

## Specification

The specification is a Tcl file of key and value lines, read in a safe interpreter. Every value carries its unit, and a range is written as two values in braces. A missing or unknown key, a value without its unit, a swapped range and a divider whose output differs from `vout` by more than 0.1% stop the tool with the file, the line and what was expected, and nothing under build/ is written. So does a design target past its limit, named with both values: `dropout_target` above `dropout`, `ugf_target` below `ugf`, `pm_target` below `phase_margin`, `iq_stop` above `iq`, or `vin_headroom` above `vout` less 100 mV, the output at the dropout point. A target equal to its limit is taken.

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

## Corners

The rules are evaluated at the five corners of the kit's locked limits and at the crossings that the kit's signoff configuration adds, each with the resistor and capacitor values of its own corner. On both kits the crossings are fs_hot_rclow (fs, 125 C, 3.6 V, low passives), sf_cold_rchigh and ss_cold_rchigh (sf and ss, -40 C, 3.0 V, high passives). SG13G2 adds ff_cold_rchigh (ff, -40 C, 3.6 V, wcs passives) and sf_cold_highvin_rchigh (sf, -40 C, 3.6 V, wcs passives), where its earlier design lost its margin (doc/crossings.md).

The device tables depend on process and temperature only. A crossing therefore reads the tables of the first corner with its process and temperature (fs_hot_rclow those of fs_hot, sf_cold_rchigh and sf_cold_highvin_rchigh those of sf_cold, ff_cold_rchigh those of ff_cold), and only ss_cold_rchigh is swept on its own. `pamsize corners KIT` prints the corners that are swept, and `make tables` builds them. A missing or unreadable configuration, a garbled corner line and a crossing that repeats the name of a locked corner stop the tool.

The resistor and capacitor figures in kits/KIT.tcl were measured with ngspice on the kits' models. SKY130's res_xhigh_po has almost no temperature coefficient in these models (24.97 k at 27 C, 24.94 k at 125 C for one 25 k unit). SG13G2's rhigh falls to 0.79 of its 27 C value at 125 C and to 0.75 at the bcs corner, so it stands at 0.60 of nominal at fs_hot_rclow and at 1.45 of nominal at the cold wcs crossings. On SG13G2 the bias current and the quiescent current therefore peak at fs_hot_rclow, and the zero resistor is largest at the cold wcs crossings.

## Circuit

The regulator is a PMOS pass device driven by a two-stage loop: an NMOS pair with a PMOS mirror load and an NMOS tail, whose output is the pass gate, with a Miller capacitor Cc in series with a zero resistor Rz from the gate to the output. A constant-gm reference with a start-up branch biases the tail. The divider feeds the pair's inverting input.

The tail has two parts. The fixed part is mirrored from the reference (tail_units). The adaptive part follows the load: a sense PMOS shares the pass device's gate and source, its drain current flows into an NMOS diode (SN), and adapt_units devices mirror that diode into the tail. The sense device is 5 um (SG13G2) or 10 um (SKY130) wide and 4 um long, so one unit carries about 1/2,700 to 1/4,400 of the load at 10 mA over the corners and much less at light load, where its long channel leaves it in weak inversion while the pass device is not. The unity-gain frequency therefore rises with the load, where the output pole rises too, and the light-load crossing stays well below the output pole at 0.1 mA.

The sense current, its diode and the adaptive tail count in the quiescent current at every load. Because the mirror node moves with the tail and the gate follows the mirror node through the amplifier's output conductance, the sense path returns part of that conductance: the loop model takes the amplifier's output conductance times (1 - G), with G = gm_sense (gm_adapt / gm_diode) / (2 gm_mirror). The sizing keeps G at 0.5 or less at every corner and load, well away from 1, where the amplifier would latch.

A start-up clamp holds the pass gate at VIN until the reference runs. Without it, a 0.1 us input ramp took the SG13G2 output to 2.89 V at fs_hot_rclow and 0.1 mA on the schematic of commit 745dee8 (3.08 V after extraction at main 4ff72b6): the gate lagged VIN by 0.5 V to 0.85 V while the bias was dead, and the 100 pF load followed the input through the fully-on pass device. The clamp PMOS (XMC, clamp_units units of the pass finger's size) connects VIN to the gate, with its own gate at CK. CK has an NMOS capacitor to VSS (XMCC, clamp_cap_units units of 10 um by 4 um), so it stays low while VIN ramps and the clamp turns on with the input. A copy of the reference's PMOS diode (XMCU) charges CK with the bias current, so the clamp lets go only once the reference carries its current, and then within a few microseconds. A small NMOS on the start-up node (XMCD) discharges CK while the reference is dead, so the clamp also stays on through a slow ramp that has not started the bias. Once released, CK sits at VIN with XMCU in deep triode and XMCD off, so the clamp draws only leakage, and the amplifier starts the output through the Miller capacitor at about I_tail / Cc (2.4 V/us on SG13G2 and 2.2 V/us on SKY130 at fs_hot_rclow, on the schematic).

A sense device of the smallest width at the pass device's length was tried first, and dropped. The kits' models give a narrow device far more current per micron than the 10 um device of the tables (3.3 times at 0.42 um on SKY130 near its threshold), so the predicted sense current was low by that much, and the SN node was predicted 67 mV below the schematic at tt. The 4 um long sense device is read from the tables directly.

## Procedure

1. The divider is made of equal 25 k units, 8 for R1 and 12 for R2, and the unit length comes from the kit's resistor data.
2. The bias current of the constant-gm reference is solved on the tables: VGS of the diode device at I equals VGS of the 8-unit device at I/8 with its source at I R, plus I R. The search stops at the current that lifts the source to the tables' last VSB (2.0 V).
3. The pass width is solved at the input of the dropout point, VIN_d = Vout - 0.1 V + 150 mV, never at the corner's supply. The gate can be pulled no lower than the tail voltage plus the pair's saturation voltage, and the table's ID/W at that VSG and 150 mV of VSD gives the number of 10 um fingers for 10 mA plus the divider current. The widest corner is kept.
4. For 1, 2, 3 and more Miller capacitor units, every count of adaptive tail units from 0 to 16 and every zero resistor length of the kit's template is tried. Each is given the fewest fixed tail units that hold the unity-gain frequency at 10 mA at 1.2 MHz or more at every corner.
5. That design is judged at every corner and at 0.1, 0.3, 1, 3 and 10 mA (see Judging the loop). It must keep a predicted margin of 55 degrees at every unity crossing, 45 degrees with the loop gain scaled by 1.4 and by 0.7, a loop gain 4 dB or more under unity one octave above the first crossing, a sense return of 0.5 or less, and at most 27 uA of quiescent current.
6. More fixed tail units raise the light-load crossing towards the output pole. Between the fewest and the most that the current stop allows, the most that still meet every target are found by halving.
7. Of the designs that meet every target at the fewest capacitor units, the one whose slowest crossings are fastest is kept: the score is the geometric mean, over the five loads, of the lowest unity-gain frequency over the corners at that load. Where no count up to 16 meets the targets together, the tool stops and names every conflict of the design that came closest.
8. Because the gate floor moves with the tail, steps 3 to 7 are repeated until the pass width no longer changes.
9. The start-up pull-up chain gets the fewest units, from the template's count, with which the start-up node stands at 0.1 V or less at every corner once the bias runs, at the corner's supply and at 1.9 V, so that the kick device and the clamp's pull-down are off.
10. The clamp gets the fewest units that hold the gate through a 0.1 us ramp, and CK the fewest capacitor units that keep the clamp on until the bias has settled (see Start-up clamp). Where the clamp grew past one unit, steps 4 to 7 are run again with its capacitance on the gate.

Rz is not chosen at one corner. Each length is judged at every corner, and so at the cold wcs crossings, where rhigh stands at 1.45 times its nominal value and the zero is lowest.

The kit's `sizing` entry holds the template of fixed sizes and two entries of the procedure:

| Entry | SKY130 | SG13G2 | Meaning |
|---|---|---|---|
| ugf_measure | rule | loop | how step 4 finds the unity-gain frequency |
| rz_lengths | 0.51 to 2 um | 0.5 to 7 um | zero resistor lengths tried in steps 4 to 7 |
| sense_w, sense_l | 10 um, 4 um | 5 um, 4 um | one unit of the sense device |

With `rule` the frequency is the Miller rule beta gm1 A2 / (2 pi (Cc (1 + A2) + Cg)), where Cc includes the pass device's gate-drain capacitance and A2 = gm_pass / (gds_pass + 1/(R1 + R2)), because the benches load the output with a current. With `loop` it is a crossover of the whole predicted loop. The targets of step 5 are always judged on the whole loop.

Longer zero resistors than the template lists are not tried, because the loop model has been held to ngspice only up to them.

## Start-up clamp

The clamp is sized on the tables at every sizing corner, with the input ramping from 0 V to the corner's supply in t_ramp = 0.1 us.

The pass device may lag its gate by at most V_lag, the VSG at which the whole array carries I_hold = 1 uA with the supply across it (the table's VDS stops at 3.0 V). Over a 10 us release this moves the 100 pF output by at most 0.1 V, and at 0.1 mA the 20 k load holds it near 20 mV. V_lag is 0.21 V (fs_hot) to 0.56 V (ss_cold_rchigh) on SG13G2 and 0.24 V to 0.88 V on SKY130.

While the input ramps, the clamp feeds the gate's capacitance to the output, Cc plus the off pass device's gate-drain capacitance, and once the bias runs it must also outpull the fixed tail, which the amplifier sinks from the gate while the output is low:

    I_need = (Cc + Cgd_pass) VDD / t_ramp + I_tail,fixed

This is 90 uA to 117 uA on SG13G2 and 67 uA to 88 uA on SKY130. The clamp must give twice this with half the supply on its gate and V_lag across it, I_clamp(VSG = VDD/2, VSD = V_lag) >= 2 I_need. Half the supply stands for CK, which the reference's PMOS diode drags up while PB lags the ramp (on the schematic of commit 07dd6de at fs_hot_rclow, CK stood at 0.95 V of 3.6 V at the end of the ramp on SG13G2 and at 0.22 V on SKY130). Two units are needed on both kits, bound at ss_hot on SG13G2 (246 uA against 198 uA) and at sf_cold_rchigh on SKY130 (154 uA against 146 uA).

CK is charged by the bias current I_bias, so the clamp lets go after

    t_release = (N C_unit + C_clamp) (VDD - |Vth|) / I_bias

where C_unit is one capacitor unit's gate capacitance at VDD/2 and C_clamp is the clamp's own gate capacitance. The capacitor gets the fewest units with which t_release is at least 1 us at every corner, so that the bias and the amplifier have settled first (after a 0.1 us ramp at fs_hot_rclow, the reference's NMOS gate was within 10 mV of its final value at 0.6 us on SG13G2 and at 0.4 us on SKY130), and with which N C_unit is at least four times C_clamp, so that the ramp cannot couple CK up through the clamp's own gate. The sizing stops if t_release passes 10 us anywhere. SG13G2 takes 2 units (1.14 us at fs_hot_rclow to 5.09 us at ff_cold_rchigh) and SKY130 7 units (1.12 us to 2.68 us), because the SKY130 reference runs 2.1 to 3.4 times the SG13G2 current. On the schematic at fs_hot_rclow, CK rose at 2.58 V/us on SG13G2 and 2.74 V/us on SKY130 once the reference ran, against 2.62 V/us and 2.63 V/us from the release rule, and the clamp let go about 1 us after the ramp on both kits.

Once released, the clamp must stay off down to the 1.9 V input of the headroom check, so that the dropout sweep measures the pass device. The start-up node must stand at 0.1 V or less there (step 9), and CK may sit at most 50 mV under VIN, where XMCU in deep triode carries XMCD's leakage at VGS = ST. The largest drop is 0.6 uV (SG13G2, fs_hot).

What the clamp costs:

| Cost | SG13G2 | SKY130 |
|---|---|---|
| Start-up branch current, now counted in the quiescent current | 0.13 uA to 0.32 uA | 0.30 uA to 0.78 uA |
| XMCD leakage, counted in the quiescent current | 4.4 pA at fs_hot | 2.4 pA at ss_hot |
| Clamp leakage into the gate, taken by the amplifier | 0.3 nA at fs_hot | 0.1 nA at fs_hot |
| Gate-drain capacitance on the pass gate, in the loop model | 3.2 fF to 3.5 fF | 4.0 fF to 4.4 fF |
| Least predicted margin, before and after | 55.9 deg, 55.8 deg | 55.6 deg, 55.6 deg |

The clamp is off in the dropout sweep, so it leaves the dropout to the pass device.

The start-up deck ramps the input twice in one ngspice run: in 10 us for the locked start-up row, then in 0.1 us for startup_peak, the highest output over 15 us (at most 2.2 V), and startup_fast, the output at 15 us. In the sign-off runs of commit 07dd6de, after extraction, the highest fast-ramp peak over the ten CI corners and both loads is 2.023 V on SG13G2 and 2.022 V on SKY130, both at fs_hot_rclow and 0.1 mA, where the amplifier's soft start overshoots by 20 mV. doc/crossings.md gives all fifteen corners. At that corner on the extracted SG13G2 LDO, the 10 ns maximum step of that commit gave 2.0229 V, the 20 ns step that the bench now takes (doc/ci_budget.md) gives 2.0238 V, and a step ten times finer than that, 2 ns, gives 2.0226 V.

The clamp does not hide a dead reference. With the start-up branch taken out of a copy of the schematic netlist (the pull-up chain, the pull-down and the kick device, with XMCD's gate tied to VSS and the start-up guesses dropped), the SKY130 LDO stayed off on both ramps at tt (VOUT 10 uV at 50 us) and at every CI corner at 0.1 mA, so its start-up rows failed. The SG13G2 LDO started at tt all the same, because its reference left the zero-current state on leakage and coupling during the ramp. It stayed off, and failed the start-up rows, at sf_cold, sf_cold_rchigh and ss_cold_rchigh, the three cold corners at 3.0 V. In every run in which the reference stayed off, the clamp held the gate at VIN and the output under 0.1 V.

## Judging the loop

The predicted loop gain is evaluated from 10 Hz to 100 MHz at 40 points a decade. The loop is the two-stage network solved node by node (pass gate, the node between Rz and Cc, and the output), written as the ratio of two polynomials in s by Cramer's rule once for each design, with the mirror and feedback poles and the mirror's zero as separate factors. The crossing finder (lib/pamsize/crossings.tcl) unwraps the phase from 10 Hz, finds every unity crossing by interpolating the dB magnitude in log frequency, and gives the count of crossings, the first falling crossing, the least margin over every falling crossing, and the loop gain at twice the first crossing. A sweep without a falling crossing, one that ends above unity, one that ends before the octave, and a garbled point stop the tool. tests/crossings.test holds it to hand calculations: a two-pole loop, a shelf that stays within 1 dB of unity for a decade, three crossings with the worse margin first and last, and a one-pole loop whose gain an octave above its crossing is -6.02 dB.

The earlier sizing judged the margin at one crossing, found by bisection, and at three loads. On SG13G2 its loop gain lay within a few dB of unity from about 1 MHz to 10 MHz at 1 mA and 3 mA, above a zero at about 1 MHz, so the crossing slid along that shelf with corner and load. On the schematic at ff_cold_rchigh and 1 mA the loop crossed once, at 7.3 MHz, with 29.5 degrees and a loop gain 16.4 dB down an octave later, past a poorly damped pair of poles near 8 MHz. The model had placed the crossing at 1.7 MHz with 128 degrees. There was one crossing, not two. The octave target keeps the crossing off such a shelf.

## The SG13G2 template

The constant-gm reference makes gm of the pair follow 1/R, and its current follow the thermal voltage over R where the reference devices are in weak inversion. The earlier 5 um by 4 um reference devices ran in moderate inversion at 1.5 uA, where the current spread 5.8 times between fs_hot_rclow and sf_cold_rchigh. The earlier sizes were predicted at 4.24 uA of bias and 25.2 uA of tail current at fs_hot_rclow, the schematic drew 42.3 uA there, and no capacitor count met the margin, the unity-gain frequency and the current together at the eight corners. With 20 um by 2 um devices and a 40 um resistor the spread is 4.35 times, near the 4.15 of weak inversion. The margin at fs_hot_rclow and 0.1 mA and the unity-gain frequency at ss_cold_rchigh still conflict with a 2 um zero resistor (about 55 degrees with 0.76 MHz at 25 uA), and are met together only with a longer one.

The start-up pull-down is driven from the reference's NMOS gate, which falls to about 0.5 V with the wider devices. It was therefore widened to 40 um by 1 um, and the pull-up was made 6 units of 0.42 um by 20 um, so that the pull-down holds the start-up node low at every corner but the coldest. With the 5 um pull-down, a trial with 40 um by 1 um reference devices left the kick device on with 2.5 uA at fs_hot_rclow and drew 79 uA there.

| Entry | Before | Now |
|---|---|---|
| bias_n_w, bias_n_l | 5 um, 4 um | 20 um, 2 um |
| rbias_l | 22.6 um | 40 um |
| start_pu_units | 3 | 6 |
| start_pd_w, start_pd_l | 5 um, 1 um | 40 um, 1 um |

The tool sizes SG13G2 to 129 pass fingers, two 30 by 30 um capacitor units, 6 fixed and 1 adaptive tail units, a 3 um zero resistor and 8 start-up pull-up units. SKY130 takes 162 pass fingers, one capacitor unit, 2 fixed and 1 adaptive tail units, a 2 um zero resistor and a divider length of 3.42 um. Each kit has one sense unit and one sense diode. Both kits take two clamp units, with 2 (SG13G2) and 7 (SKY130) capacitor units on CK.

## Designs tried

The load-following tail was first simulated by hand on the SG13G2 schematic at all fifteen corners and five loads (outside the sizing step), then sized by it. Each attempt below was run on the schematic.

1. Six fixed tail units, a sense device of 0.5 um at the pass device's length, a 1:2 sense mirror and a 0.5 um zero resistor gave one crossing everywhere and at least 60.4 degrees, but 29.95 uA at fs_hot_rclow and 10 mA, over the 27 uA stop. The sizing step then took the sense ratio and the fixed tail together.
2. Scored by its slowest crossing alone, the step chose 2 fixed and 3 adaptive tail units with a 2 um zero resistor (least predicted margin 69.7 degrees). The light-load crossing fell to 0.27 MHz at the cold wcs corners, which slows the load step, so the score became the geometric mean over the loads of the slowest crossing at each load.
3. With the narrow sense device the prediction of its current was low by up to 3.3 times (see Circuit), and the sense diode was predicted 67 mV below the schematic. The 4 um long sense device from the tables replaced it.
4. With a sense return of up to 0.7 instead of 0.5, SG13G2 took 5 fixed and 3 adaptive units. On the schematic its undershoot and release overshoot at ss_hot were 13.8% and 14.9%, against 13.1% and 15.7% for the chosen design, so the 0.5 limit was kept.

A MOS nulling resistor, the second design of the plan, was not needed, because the sizing step meets every target on both kits with the adaptive tail.

## Predictions

For each corner and for 0.1, 0.3, 1, 3 and 10 mA the tool predicts the DC loop gain, the poles at the pass gate (p1), the output (p2), the zero resistor (p3), the mirror and the feedback node, the zero, the first unity-gain frequency, the least margin over every falling crossing, the number of crossings, the loop gain an octave above the first crossing, the quiescent current, at 10 mA the dropout, and the lowest input at which the bias and amplifier branches still work. The feedback pole takes half the pair's gate capacitance, because the tail moves with the input.

## Prediction check

`make check-predict` (or `bin/pamsize check-predict ldo KIT`) predicts again from build/KIT/ldo.sizes, runs the operating-point, loop and dropout benches on the schematic netlist through `signoff sim` at every corner of the configuration, without mismatch samples and with one thread for each run, and prints one line for each comparison. The decks benches/predict_op.sp and benches/predict_loop.sp solve the five loads of a corner in one ngspice run, stepping the load by `alterparam` and `reset`, so the models load once a corner. They run at the loads that were predicted, with the load capacitance of the specification, and each figure carries the number of its load (`pm_3`). Only the lightest load's Newton count is printed, because the Newton check takes one count a log. The other loads are held to the same 100 iterations and fail the run if Newton stops. The unity-gain frequency, the dropout and the quiescent current must lie within 30% of ngspice, the least margin within 10 degrees and the loop gain an octave above the crossing within 3 dB. The sense of the margin against load is compared between two loads only where their predicted margins differ by more than 20 degrees. A corner that cannot be predicted fails every comparison. `KIT=sky130 CORNERS=tt` narrows the check.

The tables below give predicted over simulated figures from the prediction check in the two-core CI run of commit 8540e55 (doc/ci_budget.md). Every comparison passed: 232 on SKY130 and 221 on SG13G2. The least margin is the lowest over the five loads, and the margin difference the largest over them.

SG13G2, 129 pass fingers, two capacitor units, 6 fixed and 1 adaptive tail units, Rz of 3 um:

| Corner | UGF at 10 mA (MHz) | Least margin (deg) | Largest margin difference (deg) | Octave gain, worst (dB) | Dropout (mV) | Iq at 10 mA (uA) |
|---|---|---|---|---|---|---|
| tt | 1.61 / 1.67 | 73.1 / 70.7 (0.1 mA) | 2.8 | -5.2 / -5.2 | 106 / 87 | 13.5 / 14.0 |
| ss_hot | 1.34 / 1.37 | 71.1 / 69.2 (0.1 mA) | 2.5 | -5.3 / -5.3 | 146 / 119 | 15.3 / 15.5 |
| ff_cold | 1.93 / 2.03 | 71.5 / 68.6 (0.1 mA) | 3.0 | -5.3 / -5.3 | 84 / 66 | 13.2 / 14.0 |
| sf_cold | 1.61 / 1.65 | 78.7 / 76.6 (0.1 mA) | 3.2 | -5.0 / -5.0 | 84 / 67 | 11.6 / 12.0 |
| fs_hot | 1.66 / 1.71 | 64.0 / 61.7 (0.1 mA) | 2.5 | -5.4 / -5.5 | 146 / 116 | 17.3 / 17.8 |
| fs_hot_rclow | 2.08 / 2.15 | 55.9 / 53.6 (0.1 mA) | 2.5 | -5.6 / -5.6 | 145 / 116 | 21.2 / 21.8 |
| sf_cold_rchigh | 1.43 / 1.45 | 83.4 / 81.4 (0.1 mA) | 3.5 | -4.6 / -4.7 | 85 / 67 | 10.4 / 10.8 |
| ss_cold_rchigh | 1.50 / 1.53 | 83.2 / 81.3 (0.1 mA) | 3.7 | -4.5 / -4.6 | 100 / 83 | 11.1 / 11.5 |
| ff_cold_rchigh | 1.43 / 1.51 | 83.2 / 80.7 (0.1 mA) | 3.3 | -4.6 / -4.6 | 84 / 66 | 10.1 / 10.7 |
| sf_cold_highvin_rchigh | 1.43 / 1.48 | 83.3 / 81.0 (0.1 mA) | 3.3 | -4.6 / -4.7 | 85 / 67 | 10.3 / 10.9 |

SKY130, 162 pass fingers, one capacitor unit, 2 fixed and 1 adaptive tail units, Rz of 2 um:

| Corner | UGF at 10 mA (MHz) | Least margin (deg) | Largest margin difference (deg) | Octave gain, worst (dB) | Dropout (mV) | Iq at 10 mA (uA) |
|---|---|---|---|---|---|---|
| tt | 1.93 / 2.08 | 69.0 / 66.4 (0.1 mA) | 2.6 | -5.0 / -4.9 | 114 / 98 | 14.9 / 15.7 |
| ss_hot | 1.57 / 1.66 | 69.3 / 67.4 (0.1 mA) | 2.0 | -4.9 / -4.9 | 147 / 129 | 16.5 / 17.1 |
| ff_cold | 2.28 / 2.50 | 66.8 / 63.6 (0.1 mA) | 3.2 | -5.2 / -5.1 | 89 / 75 | 13.7 / 14.9 |
| sf_cold | 2.49 / 2.71 | 73.3 / 71.0 (0.1 mA) | 2.8 | -4.5 / -4.5 | 121 / 100 | 15.0 / 15.7 |
| fs_hot | 1.60 / 1.72 | 63.1 / 60.4 (0.1 mA) | 2.6 | -5.3 / -5.2 | 118 / 104 | 15.8 / 16.8 |
| fs_hot_rclow | 1.96 / 2.10 | 55.6 / 52.8 (0.1 mA) | 2.8 | -5.4 / -5.3 | 117 / 103 | 18.2 / 19.3 |
| sf_cold_rchigh | 2.22 / 2.42 | 78.3 / 76.5 (0.1 mA) | 2.6 | -4.2 / -4.1 | 121 / 100 | 13.9 / 14.6 |
| ss_cold_rchigh | 2.24 / 2.35 | 78.4 / 76.7 (0.1 mA) | 3.0 | -4.2 / -4.2 | 102 / 88 | 13.8 / 14.4 |
| ff_cold_rchigh | 1.67 / 1.82 | 78.3 / 76.2 (0.1 mA) | 2.2 | -4.8 / -4.7 | 89 / 75 | 11.1 / 12.2 |
| sf_cold_highvin_rchigh | 2.05 / 2.25 | 78.2 / 76.1 (0.1 mA) | 2.3 | -4.4 / -4.3 | 122 / 100 | 12.9 / 13.8 |

## Operating points and node guesses

Every bench solves its operating point by Newton's method alone. It allows ngspice's standard 100 iterations (`itl1`), turns gmin stepping, source stepping and the transient operating point off, and prints the iteration count (`rusage totiter`) right after its `op`. An operating point that Newton cannot reach is an error, so the run fails and the row with it. `make check-newton` reads every run of the sign-off and of the prediction check and fails any that took more than 100 iterations, shows any stepping, or lacks the count (`pamsize check-newton FOLDER`).

Newton starts from node guesses that the sizing step writes beside the sizes, in build/KIT/ldo_guess.spice. The step predicts the voltage of every node that the benches guess (vout, fb, gate, cz, mir, tail, nb, pb, rs, the sense diode sn, the start-up node st and each node of its pull-up chain) at every corner and at the five loads. Several corners share a supply and temperature (on both kits three at 3.0 V and -40 C, three at 3.6 V and -40 C, and two at 3.6 V and 125 C), and the locked corners carry no parameters, so each guess is a least-squares fit:

    V = a + b vdd + c (temp - 27) + d x + e x^2 + offset, with x = ln(iload / 1 mA)

The terms are fitted over the locked corners, one at each supply and temperature. Each crossing of the signoff configuration names itself with `params = {guess_corner = N}` and takes its own offset, the mean of its points' errors against the terms, which the guess file selects by `guess_corner` (0 for the locked corners). Without the offsets the SKY130 pass gate was 137 mV off at the worst point, because sf_cold_highvin_rchigh lies 155 mV below ff_cold at the same supply and temperature, and with the gate guess lowered by that much Newton failed at ff_cold and ss_cold_rchigh at 0.1 mA. With them the largest error of any node is 54 mV on SG13G2 and 61 mV on SKY130, and the file gives each node's own.

Newton's reach is lopsided, so two guesses are moved off the fit. At ss_cold_rchigh and 0.1 mA on the extracted SG13G2 layout, Newton converged in 6 to 8 iterations from the predicted nodes with the gate guessed up to 100 mV low, and failed with it 70 mV or more high, which leaves the pass device nearly off with the output held at 2 V. At sf_cold_highvin_rchigh and 0.1 mA it failed with the gate guessed low and the sense diode guessed low together, and converged with the sense diode guessed high. The pass gate (and cz beside it) is therefore lowered by the most its fit lies above a point, and the sense diode raised by the most its fit lies below one, and the file says by how much.

The signoff configurations include the file for every run, and each bench sets `guess_scale` (1 where it starts at the supply, 0 where the input starts at 0 V) and `guess_load`, and moves `guess_temp` to the run's temperature by `alterparam` and `reset`, because a `.param` cannot read `.temp`. Every guessed net is labelled in the top cell of the layout, so a layout fault cannot take the guesses away.

The start-up branch is predicted from the tables. Its pull-up is a chain of long PMOS units with their gates at VSS and their bodies at VIN, each stood in for by the table's longest device at equal W/L. The current is found where the chain and the pull-down, driven from NB, agree on the start-up node. Below the tables' least VDS of 50 mV a device's current is taken as linear in VDS, because the start-up node and the top of the chain sit there in deep triode. tests/guess.test holds the prediction at tt and 1 mA to the schematic on both kits: every chain node within 50 mV, and NB, the gate and the sense diode within 60 mV. At 3.6 V and -40 C with wcs passives the earlier six-unit SG13G2 chain left the start-up node at 0.60 V to 0.70 V, predicted and simulated alike (0.70 V predicted against 0.68 V simulated at sf_cold_highvin_rchigh), with the kick device partly on. The sizing step now lengthens the chain until the node stands at 0.1 V or less at every corner: 8 units on SG13G2 (0.048 V at most) and 3 on SKY130 (0.016 V).

### Why the SG13G2 runs stepped

At main 4ff72b6 the benches typed fixed guesses (pass gate and mirror at vdd - 1.2 V, NB at 1.0 V, PB at vdd - 1.3 V, tail at 0.2 V, st at 0 V, st1 at 2.5 V) and allowed 5,000 Newton steps before source stepping. On the extracted SG13G2 layout at tt the operating point after 5,000 steps was NaN on every node, and source stepping found it (2 min 39 s for the op bench at three loads and 30 samples). The true nodes at tt and 1 mA were the pass gate at 2.57 V, the mirror at 2.43 V, NB at 0.54 V, PB at 2.50 V and the tail at 0.43 V, so four guesses were 0.3 V to 0.5 V off, and the chain nodes st2 to st5 had no guess at all. The same deck converged in 26 iterations on the schematic and on the extracted netlist with its wire resistances shorted, so the resistance of the wiring turned poor guesses into a failed solve. With the true values as guesses the extracted deck converged in 13 iterations, with the chain guesses left out it failed, and with the main nodes 0.2 V to 0.3 V off it failed again. The start-up node was not in weak inversion there: it sits at 17 mV at tt and is predicted at 43 mV at sf_cold_rchigh. With the fitted guesses every operating point of both sign-offs converged in 4 to 10 iterations.

## Known limits

- The load steps are slower than with the earlier fixed tail. The stretch rows of undershoot (0.1 mA to 10 mA in 1 us) and of overshoot on the release miss their 10% on both kits after extraction (doc/crossings.md), at ss_hot and the other slow corners. The gate must move about 0.6 V within the edge, and the fixed tail, which the light-load margin at fs_hot_rclow holds down, is about three times smaller at ss_hot, where the reference runs slowest. The adaptive part grows only once the gate has moved. Giving the sense path more of the tail (attempt 4) did not help. A boost of the tail on fast output changes would be the next design.
- The same slew limit shows on the input. The line deck steps the input from 3.6 V to 3.0 V and back up with 1 us edges after its ramp, and prints the largest rise and fall of the output against its level before the steps (stretch rows line_step_rise and line_step_fall, goal 100 mV). In the two-core CI run of commit 21e5bf3, on the extracted layouts, the output rose by up to 161 mV (ff_cold_rchigh) and fell by up to 213 mV (ss_cold_rchigh) on SKY130, and rose by up to 131 mV and fell by up to 269 mV (both ss_cold_rchigh) on SG13G2, all at 0.1 mA. On the schematics at 10 mA, at tt, ss_cold_rchigh and sf_cold_rchigh on SKY130 and at sf_cold_rchigh on SG13G2, both stayed under 75 mV. The deck's 0.2 us maximum step reads these within 6 mV of a 0.05 us step (SG13G2 fall 244.6 mV against 238.6 mV).
- The supply-to-output gain peaks above 0 dB between about 10 MHz and 30 MHz (stretch row supply_gain), up to 5.3 dB on SG13G2 and 2.7 dB on SKY130 after extraction.
- The SKY130 NMOS table at ss_cold_rchigh holds a gm of exactly 0 at 0.5 um, VGS up to 0.05 V and 1.7 V or 2.0 V of VSB, because ngspice's figure underflows at -40 C. The table reader takes a zero gm or gds as 1e-30 where the device is off (id under 1e-18 A) and refuses it anywhere else.
- The quiescent current model runs 2% to 8% low at 10 mA in the prediction check.
- The headroom is predicted for each branch on its own: the NMOS diode with the PMOS source above it, the PMOS diode with the 8-unit NMOS and the resistor below it, and the mirror side of the amplifier. This figure is compared with the tables by hand in tests/ldo.test but not yet with a ramp bench in ngspice.
- The predictions run pessimistic in UGF (2% to 10% low) and dropout (13% to 27% high) and optimistic in margin (2 to 4 degrees high), inside the check's tolerances.
- In dropout the pass device leaves saturation while the sense device does not, so the sense current and the adaptive tail rise well above their share of the load. The quiescent current is not specified there and is not measured.
- Sizing SG13G2 takes about 50 s and SKY130 about 12 s on one core, because every count of adaptive units and every zero resistor length is judged over frequency.
