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

The tail has two parts. The fixed part is mirrored from the reference (tail_units). The adaptive part follows the load: a sense PMOS shares the pass device's gate and source, its drain current flows into an NMOS diode (SN), and adapt_units devices mirror that diode into the tail. The sense device is 5 um (SG13G2) or 10 um (SKY130) wide and 4 um long, so one unit carries about 1/1,500 to 1/4,400 of the load at 10 mA and much less at light load, where its long channel leaves it in weak inversion while the pass device is not. The unity-gain frequency therefore rises with the load, where the output pole rises too, and the light-load crossing stays well below the output pole at 0.1 mA.

The sense current, its diode and the adaptive tail count in the quiescent current at every load. Because the mirror node moves with the tail and the gate follows the mirror node through the amplifier's output conductance, the sense path returns part of that conductance: the loop model takes the amplifier's output conductance times (1 - G), with G = gm_sense (gm_adapt / gm_diode) / (2 gm_mirror). The sizing keeps G at 0.5 or less at every corner and load, well away from 1, where the amplifier would latch.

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
9. The start-up pull-up chain gets the fewest units, from the template's count, with which the start-up node stands at 0.1 V or less at every corner once the bias runs, so that the kick device is off.

Rz is not chosen at one corner. Each length is judged at every corner, and so at the cold wcs crossings, where rhigh stands at 1.45 times its nominal value and the zero is lowest.

The kit's `sizing` entry holds the template of fixed sizes and two entries of the procedure:

| Entry | SKY130 | SG13G2 | Meaning |
|---|---|---|---|
| ugf_measure | rule | loop | how step 4 finds the unity-gain frequency |
| rz_lengths | 0.51 to 2 um | 0.5 to 7 um | zero resistor lengths tried in steps 4 to 7 |
| sense_w, sense_l | 10 um, 4 um | 5 um, 4 um | one unit of the sense device |

With `rule` the frequency is the Miller rule beta gm1 A2 / (2 pi (Cc (1 + A2) + Cg)), where Cc includes the pass device's gate-drain capacitance and A2 = gm_pass / (gds_pass + 1/(R1 + R2)), because the benches load the output with a current. With `loop` it is a crossover of the whole predicted loop. The targets of step 5 are always judged on the whole loop.

Longer zero resistors than the template lists are not tried, because the loop model has been held to ngspice only up to them.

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

The tool sizes SG13G2 to 124 pass fingers, three 30 by 30 um capacitor units, 16 tail units and a 7 um zero resistor (about 23.0 k at 27 C). Sized at all eight corners, SKY130 keeps 156 pass fingers, two capacitor units, 8 tail units, a 2 um zero resistor and a divider length of 3.42 um.

## Predictions

For each corner and for 0.1 mA, 1 mA and 10 mA the tool predicts the DC loop gain, the poles at the pass gate (p1), the output (p2), the zero resistor (p3), the mirror and the feedback node, the zero, the unity-gain frequency and the phase margin, the quiescent current, at 10 mA the dropout, and the lowest input at which the bias and amplifier branches still work. The unity-gain frequency and margin come from the two-stage loop solved node by node (pass gate, the node between Rz and Cc, and the output) with the mirror and feedback poles as separate factors. The feedback pole takes half the pair's gate capacitance, because the tail moves with the input.

## Prediction check

`make check-predict` (or `bin/pamsize check-predict ldo KIT`) predicts again from build/KIT/ldo.sizes, runs the operating-point, loop and dropout benches on the schematic netlist through `signoff sim` at the eight corners, without mismatch samples and with one thread for each run, and prints one line for each comparison. The decks benches/predict_op.sp and benches/predict_loop.sp solve the three loads of a corner in one ngspice run, stepping the load by `alterparam` and `reset`, so the models load once a corner. They run at the loads that were predicted, with the load capacitance of the specification, and each figure carries the number of its load (`pm_3`). Only the lightest load's Newton count is printed, because the Newton check takes one count a log. The other loads are held to the same 100 iterations and fail the run if Newton stops. The unity-gain frequency, the dropout and the quiescent current must lie within 30% of ngspice, and the phase margin within 10 degrees. The sense of the margin against load is compared between two loads only where their predicted margins differ by more than 20 degrees. A corner that cannot be predicted fails every comparison. `KIT=sky130 CORNERS=tt` narrows the check.

The tables below give predicted over simulated figures from the prediction check in the CI run of `.ci/run` at commit d8882d1. All 96 comparisons passed on each kit.

SG13G2, 124 pass fingers, three capacitor units, 16 tail units, Rz of 7 um:

| Corner | UGF at 10 mA (MHz) | PM at 0.1 mA (deg) | PM at 1 mA (deg) | PM at 10 mA (deg) | Dropout (mV) | Iq (uA) |
|---|---|---|---|---|---|---|
| tt | 1.96 / 2.14 | 88.1 / 84.9 | 120 / 116 | 127 / 124 | 110 / 92.6 | 12.1 / 12.9 |
| ss_hot | 1.7 / 1.77 | 86.1 / 83.9 | 120 / 117 | 126 / 124 | 149 / 125 | 15 / 15.4 |
| ff_cold | 2.19 / 2.5 | 85.2 / 81.4 | 116 / 112 | 123 / 121 | 86.5 / 71.4 | 11.9 / 13.1 |
| sf_cold | 1.62 / 1.75 | 96.4 / 92.9 | 122 / 119 | 126 / 124 | 87.2 / 73.1 | 8.81 / 9.4 |
| fs_hot | 2.26 / 2.44 | 76.7 / 74.3 | 114 / 110 | 124 / 121 | 148 / 122 | 18.9 / 19.9 |
| fs_hot_rclow | 2.83 / 3 | 66.4 / 64.3 | 105 / 102 | 118 / 116 | 146 / 121 | 25.6 / 26.8 |
| sf_cold_rchigh | 1.38 / 1.52 | 104 / 99.7 | 128 / 124 | 131 / 129 | 87.6 / 73.5 | 7.01 / 7.55 |
| ss_cold_rchigh | 1.33 / 1.46 | 105 / 101 | 127 / 124 | 131 / 128 | 105 / 90.4 | 7 / 7.47 |

SKY130, 156 pass fingers, two 30 x 30 um capacitor units, 8 tail units, Rz of 2 um:

| Corner | UGF at 10 mA (MHz) | PM at 0.1 mA (deg) | PM at 1 mA (deg) | PM at 10 mA (deg) | Dropout (mV) | Iq (uA) |
|---|---|---|---|---|---|---|
| tt | 2.01 / 2.22 | 73.4 / 71.5 | 108 / 107 | 113 / 112 | 117 / 103 | 16.4 / 17.6 |
| ss_hot | 1.55 / 1.67 | 74.8 / 72.9 | 110 / 109 | 114 / 113 | 150 / 135 | 17.9 / 18.8 |
| ff_cold | 2.66 / 2.97 | 69.5 / 67 | 106 / 103 | 111 / 110 | 90.3 / 78.5 | 16 / 17.7 |
| sf_cold | 2.01 / 2.23 | 78.4 / 75.6 | 109 / 108 | 113 / 112 | 125 / 106 | 13.4 / 14.2 |
| fs_hot | 1.96 / 2.16 | 67.3 / 65.3 | 107 / 105 | 112 / 111 | 120 / 108 | 21 / 22.7 |
| fs_hot_rclow | 2.48 / 2.71 | 59.3 / 57.3 | 102 / 99.6 | 110 / 108 | 120 / 107 | 25.5 / 27.5 |
| sf_cold_rchigh | 1.61 / 1.79 | 85.9 / 83.3 | 112 / 111 | 115 / 114 | 125 / 106 | 11.5 / 12.2 |
| ss_cold_rchigh | 1.61 / 1.75 | 86.2 / 84.1 | 113 / 111 | 115 / 114 | 106 / 93.4 | 11.3 / 12.1 |

## SG13G2 on the schematic

Every row of the SG13G2 limits was run with `signoff sim signoff/ldo_ihp.toml BENCH --schematic --corner NAME --samples 0 -j 1` at the eight corners, and the op bench with its 30 mismatch samples at tt, by hand on the sizes of commit d8882d1 before it was made (with the benches' earlier limit of 100 Newton steps). Every row was met. No figure here includes extraction. The figures of the extracted layout are in doc/layout.md.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Output voltage at 1 mA | 1.94 V to 2.06 V | 2.0003 V to 2.0022 V | ss_cold_rchigh, fs_hot_rclow |
| Output voltage, 30 mismatch samples | 1.94 V to 2.06 V | 1.9779 V to 2.0278 V | tt |
| Phase margin | at least 45 deg | 64.3 deg | fs_hot_rclow, 0.1 mA |
| Unity-gain frequency at 10 mA | at least 1 MHz | 1.46 MHz | ss_cold_rchigh |
| Dropout at 10 mA | at most 200 mV | 125.5 mV | ss_hot |
| Quiescent current | at most 30 uA | 26.8 uA | fs_hot_rclow, 0.1 mA |
| Line regulation | at most 1 % | 0.052 % | sf_cold_rchigh, 0.1 mA |
| Start-up | 1.94 V to 2.06 V | 1.9983 V to 2.0039 V | ss_cold_rchigh, fs_hot_rclow |
| Undershoot (stretch) | at most 10 % | 9.6 % | ss_hot |
| Supply rejection at 1 MHz (stretch) | none | 4.7 dB to 8.4 dB | ss_hot, fs_hot_rclow |

## Operating points and node guesses

Every bench solves its operating point by Newton's method alone. It allows ngspice's standard 100 iterations (`itl1`), turns gmin stepping, source stepping and the transient operating point off, and prints the iteration count (`rusage totiter`) right after its `op`. An operating point that Newton cannot reach is an error, so the run fails and the row with it. `make check-newton` reads every run of the sign-off and of the prediction check and fails any that took more than 100 iterations, shows any stepping, or lacks the count (`pamsize check-newton FOLDER`).

Newton starts from node guesses that the sizing step writes beside the sizes, in build/KIT/ldo_guess.spice. The step predicts the voltage of every node that the benches guess (vout, fb, gate, cz, mir, tail, nb, pb, rs, the sense diode sn, the start-up node st and each node of its pull-up chain) at every corner and at the five loads. A deck cannot tell the corners apart, since they carry no parameters and several share a supply and temperature, so each guess is a least-squares fit over those points:

    V = a + b vdd + c (temp - 27) + d x + e x^2, with x = ln(iload / 1 mA)

The file gives each node's largest error of the fit. On SG13G2 it is 91 mV for the pass gate (ss_cold_rchigh and sf_cold_rchigh share 3.0 V and -40 C, and their gates lie 96 mV apart), 58 mV for the sense diode and under 75 mV for every other node. Newton's reach is lopsided, so two guesses are moved off the fit. At ss_cold_rchigh and 0.1 mA on the extracted SG13G2 layout, Newton converged in 6 to 8 iterations from the predicted nodes with the gate guessed up to 100 mV low, and failed with it 70 mV or more high, which leaves the pass device nearly off with the output held at 2 V. At sf_cold_highvin_rchigh and 0.1 mA it failed with the gate guessed low and the sense diode guessed low together, and converged with the sense diode guessed high. The pass gate (and cz beside it) is therefore lowered by the most its fit lies above a point, and the sense diode raised by the most its fit lies below one, and the file says by how much.

The signoff configurations include the file for every run, and each bench sets `guess_scale` (1 where it starts at the supply, 0 where the input starts at 0 V) and `guess_load`, and moves `guess_temp` to the run's temperature by `alterparam` and `reset`, because a `.param` cannot read `.temp`. Every guessed net is labelled in the top cell of the layout, so a layout fault cannot take the guesses away.

The start-up branch is predicted from the tables. Its pull-up is a chain of long PMOS units with their gates at VSS and their bodies at VIN, each stood in for by the table's longest device at equal W/L. The current is found where the chain and the pull-down, driven from NB, agree on the start-up node. Below the tables' least VDS of 50 mV a device's current is taken as linear in VDS, because the start-up node and the top of the chain sit there in deep triode. tests/guess.test holds the prediction at tt and 1 mA to the schematic on both kits: every chain node within 50 mV, and NB, the gate and the sense diode within 60 mV. At 3.6 V and -40 C with wcs passives the earlier six-unit SG13G2 chain left the start-up node at 0.60 V to 0.70 V, predicted and simulated alike (0.68 V predicted 0.70 V at sf_cold_highvin_rchigh), with the kick device partly on. The sizing step now lengthens the chain until the node stands at 0.1 V or less at every corner: 8 units on SG13G2 (0.048 V at most) and 3 on SKY130 (0.013 V).

### Why the SG13G2 runs stepped

At main 4ff72b6 the benches typed fixed guesses (pass gate and mirror at vdd - 1.2 V, NB at 1.0 V, PB at vdd - 1.3 V, tail at 0.2 V, st at 0 V, st1 at 2.5 V) and allowed 5,000 Newton steps before source stepping. On the extracted SG13G2 layout at tt the operating point after 5,000 steps was NaN on every node, and source stepping found it (2 min 39 s for the op bench at three loads and 30 samples). The true nodes at tt and 1 mA were the pass gate at 2.57 V, the mirror at 2.43 V, NB at 0.54 V, PB at 2.50 V and the tail at 0.43 V, so four guesses were 0.3 V to 0.5 V off, and the chain nodes st2 to st5 had no guess at all. The same deck converged in 26 iterations on the schematic and on the extracted netlist with its wire resistances shorted, so the resistance of the wiring turned poor guesses into a failed solve. With the true values as guesses the extracted deck converged in 13 iterations, with the chain guesses left out it failed, and with the main nodes 0.2 V to 0.3 V off it failed again. The start-up node was not in weak inversion there: it sits at 17 mV at tt and is predicted at 43 mV at sf_cold_rchigh. With the fitted guesses every operating point of both sign-offs converged in 4 to 10 iterations.

## Known limits

- The SKY130 NMOS table at ss_cold_rchigh holds a gm of exactly 0 at 0.5 um, VGS up to 0.05 V and 1.7 V or 2.0 V of VSB, because ngspice's figure underflows at -40 C. The table reader takes a zero gm or gds as 1e-30 where the device is off (id under 1e-18 A) and refuses it anywhere else.
- The quiescent current model leaves out the start-up branch, so the prediction runs 3% to 9% low on SG13G2 (25.6 uA predicted against 26.8 uA simulated at fs_hot_rclow) and 5% to 10% low on SKY130.
- The headroom is predicted for each branch on its own: the NMOS diode with the PMOS source above it, the PMOS diode with the 8-unit NMOS and the resistor below it, and the mirror side of the amplifier. The SKY130 LDO needs 1.44 V to 1.69 V and the SG13G2 LDO 1.33 V to 1.61 V, against the 1.9 V target. This figure is compared with the tables by hand in tests/ldo.test but not yet with a ramp bench in ngspice.
- The predictions run pessimistic in UGF (2% to 14% low) and dropout (11% to 22% high) and optimistic in margin (1 to 5 degrees high), all well inside the check's tolerances.
- Sizing SG13G2 takes about 90 s, because every zero resistor length is given its own tail.
