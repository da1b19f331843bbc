# CI budget

CI must end within 30 minutes on a machine with two cores (`taskset -c 0,1`), so that a machine 1.7 times slower still ends within 60 minutes. Each landing that adds simulations records a run of `.ci/run` here, measured on a clean clone with shared/ beside it and an empty HOME, never estimated. `make check` prints the seconds of each stage as it runs, `.ci/run` adds the install and the total, and the end of `make check` gives every stage again in units of the speed run.

## Speed run

`make speed` runs the SKY130 start-up deck at tt and 0.1 mA on the schematic through `signoff sim`, on one core, and prints its seconds. It is the stage after the sizes, because the deck needs the sized netlist, and nothing else runs beside it. Divide a stage's seconds by it to compare CI runs on different machines: a stage that takes more speed runs than before has grown, and one that takes the same number on a slower machine has not. It took 3.2 s and 3.4 s in the two runs of this machine below. The stage fails if signoff fails or the four start-up figures are not printed.

## Budget

The budget is for two cores. A speed run of 3.4 s converts one to the other.

| Stage | Seconds | Speed runs |
|---|---|---|
| Install | 30 | 9 |
| Tables, both kits | 60 | 18 |
| Sizing, both kits and the pump | 150 | 44 |
| Speed run | 10 | 3 |
| Unit tests, with the netlists | 150 | 44 |
| Layouts | 30 | 9 |
| Prediction check, LDO on both kits and the pump | 300 | 88 |
| signoff, all three configurations together | 900 | 265 |
| Newton check | 60 | 18 |
| Reserve | 110 | 32 |
| Total | 1800 (30 min) | 529 |

## Room for the next issues

The run of 6a5f29b left 550 s (162 speed runs) of the 1800 s. The next additions are given a share of it now, from estimates, so that each issue knows what it may spend. Each estimate is replaced by its measured two-core run when the issue lands.

| Addition | Runs | Estimate on two cores | Share |
|---|---|---|---|
| The pump's start-up bench and settling (issue 19) | 8 schematic runs of about 10 s, beside the SKY130 LDO | 40 s | 40 s (12 speed runs) |
| A second transient in the line deck, the 1 us input steps (issue 25) | none added, 20 extracted runs a kit each about 25 us longer, about 2 s more a run with KLU | 40 s | 60 s (18 speed runs) |
| The transient boost (issue 25) | none added, its devices lengthen every LDO run by about a tenth, and the prediction check adds the step deck at tt and ss_hot on both kits | 90 s | 120 s (35 speed runs) |
| The reference pair at netlist level (first step of the next release) | about 80 schematic runs a kit, one ngspice process for each corner and sample, and a BJT table sweep a kit and corner | 250 s | 300 s (88 speed runs) |
| Left in reserve | | | 30 s (9 speed runs) |

In the run of 21e5bf3 below, which holds the pump's start-up bench and the line steps, the sign-off stage took 775 s against 736 s for 6a5f29b, on a machine busier by the speed run's measure (4.4 s against 3.2 s). The line deck's steps and the boost's runs are shares of issue 25, which must land within them and within 35 minutes in all. The reference pair's layout and sign-off after extraction, the second step, will need a share of its own, which is why its first step must bring its savings with it (one process for each corner and sample, and the loop rows left with the LDO).

## Measured runs

The run of commit 21e5bf3 adds the pump's well switches, its start-up bench and settling row (issue 19) and the line deck's input steps (issue 25) to 6a5f29b. It was made on a clean clone with shared/ beside it read-only, an empty HOME and CI=true, under `taskset -c 0,1`, while a sign-off run of an older commit used the machine's other six cores, which is why its speed run took 4.4 s against 3.2 s and 3.4 s before. It ended green in 1340 s (22 min 20 s), 305 speed runs against 391 for 6a5f29b, with SIGNOFF PASS for both LDOs (faults 3 of 3), SIGNOFF OPEN for the pump, 409 unit tests passed with the 5 listed misses, and 232, 222 and 36 prediction comparisons made, all within their tolerance.

| Stage | Seconds | Speed runs of 4.4 s |
|---|---|---|
| Install | 2 | |
| Tables | 53 | 12.0 |
| Sizing | 121 | 27.5 |
| Speed run | 5 | 1.1 |
| Unit tests | 128 | 29.1 |
| Layouts | 2 | 0.5 |
| Prediction check | 219 | 49.8 |
| signoff, SKY130 LDO (spec / faults) | 608 (437 / 172) | |
| signoff, SG13G2 LDO (spec), beside it at nice 10 | 774 (772) | |
| signoff, pump, beside both at nice 10 | 626 (622) | |
| signoff stage | 775 | 176.1 |
| Newton check | 34 | 7.7 |
| Whole `.ci/run` | 1340 (22 min 20 s) | 305 |

The run of commit 6a5f29b, the last of issue 24 alone, was on a clean clone with shared/ beside it read-only and an empty HOME, under `taskset -c 0,1`, so that `nproc` gave 2. It ended green in 1250 s (20 min 50 s), with SIGNOFF PASS for both LDOs (faults 3 of 3) and SIGNOFF OPEN for the pump. The three sign-off configurations started together, so their own times overlap, and the stage ended with the SG13G2 run. The run of commit eb36e97 was made in the same way on the same machine, with the line deck's step at 0.25 us instead of 0.2 us. The 706b903 column is the run given in issue 24, made on a slower two-core machine and not repeated here. Its speed run was not measured, so it can be compared with the others only roughly. On the machine of the two new runs, the prediction check of 706b903 took 316 s on two cores, and its unit test files, one after the other, 145 s.

| Stage | 2 cores, 6a5f29b | 2 cores, eb36e97 | 2 cores, 706b903, slower machine |
|---|---|---|---|
| Install | 2 s | 2 s | not given |
| Tables | 50 s | 44 s | 66 s |
| Sizing | 113 s | 110 s | 138 s |
| Speed run | 3 s (the run itself 3.2 s) | 3 s (3.4 s) | not run |
| Unit tests (391 passed, 5 listed misses) | 96 s | 94 s | 206 s |
| Layouts | 1 s | 1 s | not given |
| Prediction check (232, 222 and 36 comparisons) | 219 s | 207 s | 450 s |
| signoff, SKY130 LDO (spec / faults) | 592 s (447 s / 145 s) | 607 s (444 s / 162 s) | 2730 s (2045 s / 684 s) |
| signoff, SG13G2 LDO (spec) | 736 s (731 s), beside it at nice 10 | 752 s (751 s) | 727 s, after it |
| signoff, pump | 424 s, beside both at nice 10 | 405 s | 95 s, after both |
| signoff stage | 736 s | 752 s | 3552 s |
| Newton check | 30 s | 31 s | 42 s |
| Whole `.ci/run` | 1250 s (20 min 50 s) | 1244 s (20 min 44 s) | 4462 s (74 min 22 s) |

`make check` of 6a5f29b ended with the stages in speed runs of 3.2 s: 15.6 (tables), 35.3 (sizing), 0.9 (speed run), 30.0 (unit tests), 0.3 (layouts), 68.4 (prediction check), 230.0 (sign-off) and 9.4 (Newton check). The whole `.ci/run` took 391 speed runs. The stage table of eb36e97 was lost to a bug in the awk that printed it, mended in commit 919c643.

Commit 07dd6de added the start-up clamp, the fast input ramp as the start-up deck's second transient and the 100 ns load step as the step deck's. Its run on a clean clone with two cores (`taskset -c 0,1`, CI=true, an empty HOME, shared/ read-only beside it) ended green in 3334 s (55 min 34 s), with 6194 s of CPU, SIGNOFF PASS for both LDOs (faults 3 of 3) and SIGNOFF OPEN for the pump. That is over the 45 min budget and within 7 minutes of the limit.

| Stage | 2 cores, 07dd6de |
|---|---|
| Install | 4 s |
| Tables | 42 s |
| Sizing | 92 s |
| Unit tests (372 passed, 4 listed misses) | 126 s |
| Layouts | 1 s |
| Prediction check (232, 222 and 12 comparisons) | 233 s |
| signoff, SKY130 LDO (spec / faults) | 2041 s (1658 s / 382 s) |
| signoff, SG13G2 LDO (spec) | 690 s (690 s) |
| signoff, pump | 66 s |
| signoff stage | 2797 s |
| Newton check | 39 s |
| Whole `.ci/run` | 3334 s (55 min 34 s) |

The two new transients cost more than the rest of their decks. One extracted SKY130 run at tt on one core took 73 s for the start-up deck, of which the 10 us ramp alone took 17 s, and 61 s for the step deck at ss_hot, of which the 1 us steps alone took 14 s. Both second transients ran with a 10 ns maximum step, over 20 us and 22 us. They now run with a 20 ns step, the fast ramp over 15 us and the 100 ns steps 5 us apart over 11 us, which brings the two runs to 31 s and 44 s. On the extracted SG13G2 LDO at every CI corner the fast-ramp peaks moved by at most 1.1 mV (2.0238 V against 2.0229 V at fs_hot_rclow and 0.1 mA), the output at the end of the shorter run equals the 10 us ramp's output at 50 us in every digit printed, and the 100 ns undershoot and overshoot moved by at most 0.5 points (34.2 % and 33.8 % against 34.7 % and 33.5 % at ss_hot). A run with a step ten times finer (2 ns) gave 2.0226 V at fs_hot_rclow. The run of the commit that makes this change is recorded below.

The latest run is of commit d6bac8a, which holds the shortened transients, the junction geometry of every MOS in the netlists and the pump's prediction at four loads, on a clean clone in the same way. It ended green in 2589 s (43 min 9 s), with 4710 s of CPU, SIGNOFF PASS for both LDOs (faults 3 of 3) and SIGNOFF OPEN for the pump.

| Stage | 2 cores, d6bac8a | 2 cores, 07dd6de |
|---|---|---|
| Install | 3 s | 4 s |
| Tables | 43 s | 42 s |
| Sizing | 113 s | 92 s |
| Unit tests (391 passed, 5 listed misses) | 137 s | 126 s |
| Layouts | 2 s | 1 s |
| Prediction check (232, 222 and 36 comparisons) | 260 s | 233 s |
| signoff, SKY130 LDO (spec / faults) | 1477 s (1104 s / 372 s) | 2041 s (1658 s / 382 s) |
| signoff, SG13G2 LDO (spec) | 464 s (463 s) | 690 s (690 s) |
| signoff, pump | 65 s | 66 s |
| signoff stage | 2006 s | 2797 s |
| Newton check | 25 s | 39 s |
| Whole `.ci/run` | 2589 s (43 min 9 s) | 3334 s (55 min 34 s) |

The run of commit 8540e55 was on a clean clone with shared/ beside it read-only and an empty HOME, with `taskset -c 0,1` and CI=true, so that `nproc` gave 2, make ran two jobs and the sign-off configurations ran one after the other. It ended in 1789 s (29 min 49 s), green.

| Stage | 2 cores, 8540e55 | 2 cores, dab0259 |
|---|---|---|
| Install | 3 s | 2 s |
| Tables | 42 s | 39 s |
| Sizing | 56 s | 51 s |
| Unit tests (343 passed, 4 listed misses) | 110 s | 69 s |
| Layouts | 1 s | 1 s |
| Prediction check (232, 221 and 12 comparisons) | 196 s | 130 s |
| signoff, SKY130 LDO (spec / faults) | 947 s (649 s / 297 s) | 855 s (572 s / 281 s) |
| signoff, SG13G2 LDO (spec) | 350 s (349 s) | 222 s (221 s) |
| signoff, pump | 63 s | 59 s |
| signoff stage | 1360 s | 1136 s |
| Newton check | 20 s | 15 s |
| Whole `.ci/run` | 1789 s (29 min 49 s) | 1444 s (24 min 4 s) |
| Verdicts | SIGNOFF PASS for both LDOs (faults 3 of 3), SIGNOFF OPEN for the pump | the same |

Against dab0259 this landing adds two corners to each LDO configuration (ten each), the margin at 0.3 and 3 mA, the release in the step deck (22 us instead of 12 us), the supply sweep to 100 MHz and the prediction check at five loads. Every operating point of both LDO sign-offs (190 runs each) was reached by Newton's method in at most 12 iterations, and every other run in the check in at most 20. No log shows gmin stepping, source stepping or a transient operating point.

The runs of commit dab0259 below were the first measured stage by stage, on eight and on two cores. The CPU time is that of `/usr/bin/time -v` around `.ci/run` (user and system).

| Stage | 8 cores | 2 cores |
|---|---|---|
| Install | 2 s | 2 s |
| Tables | 14 s | 39 s |
| Sizing | 44 s | 51 s |
| Unit tests | 51 s | 69 s |
| Layouts | 1 s | 1 s |
| Prediction check | 60 s | 130 s |
| signoff, SKY130 LDO (spec / faults) | 449 s (290 s / 158 s) | 855 s (572 s / 281 s) |
| signoff, SG13G2 LDO (spec) | 176 s (175 s), beside the SKY130 run | 222 s (221 s) |
| signoff, pump | 35 s, after the SG13G2 run | 59 s |
| signoff stage | 449 s | 1136 s |
| Newton check | 19 s | 15 s |
| Whole `.ci/run` | 640 s (10 min 40 s) | 1444 s (24 min 4 s) |
| CPU time | 3177 s (53.0 min) | 2592 s (43.2 min) |
| Verdicts | SIGNOFF PASS for both LDOs (faults 3 of 3), SIGNOFF OPEN for the pump | the same |

At main 4ff72b6 the same kind of run on two cores took 63 min 23 s, with 1237 s in the SKY130 LDO's spec check, 563 s in its faults and 1408 s in the SG13G2 spec check. Those three now take 572 s, 281 s and 221 s.

In both runs every operating point of both LDO sign-offs (142 runs each, on the extracted netlists at eight corners and over 30 mismatch samples) was reached by Newton's method in at most 10 iterations, those of the pump in at most 20, and those of the prediction check and the Newton check's own schematic runs in at most 20. No log shows gmin stepping, source stepping or a transient operating point.

## Where the time went in issue 24

In a run of 706b903 the SKY130 spec check spent 1480 s in the start-up deck (20 runs of 74 s), 961 s in the loop deck (50 runs), 646 s in the line deck, 543 s in the step deck, 170 s in the dropout deck, 125 s in the operating points and 123 s in the supply rejection, summed over runs (issue 24). Each bench change below was compared at tt on the extracted netlists of both kits, as signoff runs them, by running copies of the decks that signoff wrote, each ngspice run on one core and at most four side by side on an eight-core machine, with the seconds that ngspice reports. The loop and line changes were then run at every CI corner and load of both kits.

### Both spec tables before and after

Both LDO configurations were run with `signoff run ... --only spec` on a clean clone of 706b903 (before KLU and the shorter sweeps), and their values.csv compared with those of the two-core CI run of 21e5bf3, which holds every change of issue 24, row by row at every corner, load and mismatch sample. The LDO netlists and layouts are the same in both. The table gives the largest change of each row over its runs, after minus before.

| Row | Runs a kit | SKY130, largest change | SG13G2, largest change |
|---|---|---|---|
| vout, vout_mismatch | 10, 30 | +4.3 nV, +4 nV | +20.5 nV, +15.4 nV |
| iq | 30 | -0.8 pA | -1.4 pA |
| phase_margin, phase_margin_mid | 30, 20 | -0.018 deg (sf_cold_highvin_rchigh, 0.1 mA), -0.018 deg | -0.020 deg (ff_cold, 0.1 mA), -0.013 deg |
| ugf | 10 | +0.65 kHz of 2.085 MHz (0.031 %) | +0.46 kHz of 1.490 MHz (0.031 %) |
| dropout | 10 | none | none |
| line_regulation | 20 | +2.3e-9 % | +3.1e-8 % |
| startup, startup_fast, startup_peak, ramp_peak | 20 each | none, but ramp_peak +1 uV at tt | none, but startup_peak -1 uV and ramp_peak -3 uV |
| undershoot, release_overshoot, undershoot_100ns, overshoot_100ns | 10 each | none | at most 0.0001 % |
| psrr, supply_gain | 20 each | +1e-7 dB, +2e-6 dB | +2e-6 dB, -3.2e-5 dB |
| area | 1 | none | none |

Every change lies within the 5.9 % frequency step of the old loop sweep and the printed digits of the other benches. The only rows that 21e5bf3 adds are line_step_rise and line_step_fall.

### Solver

Most of the time was the matrix solver. The extracted netlists carry 9,069 resistors on SKY130 and 4,226 on SG13G2, and ngspice's default solver, Sparse 1.3, spent most of each transient factoring. In the SKY130 start-up run at tt and 0.1 mA, the deck and models load in 1.0 s, the operating point takes 0.3 s, the 10 us ramp 15.9 s and the 0.1 us ramp 22.3 s, and of the 22.5 s of analysis that ngspice counted for the second ramp, 17.5 s was factoring (1,877 iterations over 778 time points). Every LDO bench now asks for KLU (`.option klu`), which signoff's own rigs use too. The two ramps then take 3.5 s and 4.6 s, with the same iterations and time points, and the factoring of the second 2.7 s. The figures are the same in every printed digit but the few noted in the table.

| Bench | One run at tt, SKY130, Sparse and KLU | One run at tt, SG13G2, Sparse and KLU | Figures at tt |
|---|---|---|---|
| startup, 0.1 mA | 40.0 s and 9.4 s | 16.5 s and 5.8 s | the same, but the SKY130 ramp_peak 2.061691 V and 2.061692 V |
| step | 32.5 s and 6.9 s | 15.1 s and 5.5 s | the same (SKY130 undershoot 9.88532 %, SG13G2 10.13719 %) |
| line, 0.1 mA and 10 mA | 25.7 s and 6.9 s, 19.6 s and 4.4 s | 7.9 s and 2.8 s, 7.5 s and 3.1 s | the same (SKY130 0.0040477 % and 0.0059033 %) |
| loop, each of 5 loads | 12.1 s to 12.7 s and 4.9 s to 5.4 s | 5.6 s to 6.5 s and 3.3 s to 3.9 s | the same to 7 digits, DC gain within 0.00003 dB |
| dropout | 10.2 s and 2.9 s | 3.8 s and 1.6 s | the same (105.823 mV and 91.973 mV) |
| psrr, each of 2 loads | 3.6 s to 3.8 s and 1.7 s | 1.6 s to 1.9 s and 1.0 s to 1.1 s | the same, but the SKY130 psrr at 0.1 mA 0.8316652 dB and 0.8316653 dB |
| op, each of 3 loads | 1.4 s to 1.5 s and 1.2 s to 1.7 s | 0.9 s to 1.1 s and 0.8 s to 1.0 s | the same to 7 digits |

The pump's decks keep Sparse 1.3. The pump is simulated on its schematic, and at tt KLU gave the same figures in the same 76 s.

### Loop sweep

The loop deck swept 10 Hz to 1 GHz at 40 points a decade, twice a run, and then walked every point in ngspice's control language for the crossings, which took 1.5 s to 1.9 s of a SKY130 run. Over all 100 runs (ten corners, five loads, both kits) the loop gain at 100 MHz is -54.6 dB or lower and still falling, and it is below -9.1 dB everywhere above 10 MHz, while the octave above the first crossing lies below 5.5 MHz. The deck and the prediction check's deck now sweep 10 Hz to 100 MHz at 20 points a decade. The figures below are with KLU on both sides.

| Load at tt | SKY130 ugf (MHz), pm (deg), octave gain (dB), before and after | SG13G2, the same |
|---|---|---|
| 0.1 mA | 0.905566 and 0.905476, 65.1722 and 65.1667, -7.51552 and -7.51636 | 0.957203 and 0.957019, 69.5776 and 69.5615, -7.09447 and -7.09621 |
| 10 mA | 1.92771 and 1.92797, 91.3864 and 91.3839, -5.20939 and -5.20835 | 1.71827 and 1.71846, 92.1924 and 92.1920, -5.35103 and -5.34991 |
| One run, each of 5 loads | 4.8 s to 5.1 s and 2.9 s to 3.1 s | 3.3 s to 3.4 s and 2.0 s to 2.2 s |

The DC gain and the count of crossings are the same in every run. Over all 100 runs the unity-gain frequency moved by at most 0.031 %, the margin by at most 0.020 deg and the octave gain by at most 0.0024 dB, far inside the 5.9 % frequency step of the old sweep. Ten points a decade would have moved them by up to 0.20 %, 0.085 deg and 0.010 dB for another 0.9 s a SKY130 run, and was not taken.

### Line ramp

The line deck keeps its 65 us ramp and holds, which were shown earlier to be what the output needs to settle, and its maximum time step goes from 0.1 us to 0.2 us. At tt the four figures are the same in every digit (SKY130 0.0040477 % and 0.0059033 %, SG13G2 0.0018989 % and 0.0057540 %), and a run takes 3.8 s and 3.5 s instead of 6.1 s and 5.6 s on SKY130, 2.0 s and 2.2 s instead of 3.3 s and 3.7 s on SG13G2. Over all 40 runs no figure moved by more than 0.00000004 %. The deck reads VOUT through `meas`, which keeps 7 digits (1 uV), and with a 0.25 us step the SG13G2 figure at ff_cold and ff_cold_rchigh and 10 mA moved by 0.0001 % (2 uV on one reading), with 0.5 us by up to 0.00065 %. Neither was kept.

### Start-up and step decks

The start-up deck keeps both maximum steps, so its saving is the solver's alone. Two cuts were tried on every CI corner and load of both kits and dropped:

| Trial | One run, mean over 20, SKY130 and SG13G2 | Figure that moved |
|---|---|---|
| none, the deck as it is | 10.5 s and 5.8 s | |
| 10 us ramp at 0.2 us instead of 0.1 us | 9.5 s and 5.5 s | ramp_peak up by up to 4.8 mV (SKY130, ss_hot, 10 mA) and 6.1 mV (SG13G2, tt, 0.1 mA) |
| 0.1 us ramp at 50 ns instead of 20 ns | 7.7 s and 4.3 s | startup_peak up by 3.2 mV (SKY130) and 4.9 mV (SG13G2), both at fs_hot_rclow and 0.1 mA |

Both peaks moved by more than the 1.2 mV that separates the 20 ns step from a 2 ns one, so neither cut is a saving of time alone. The 15 us and 50 us at which the rows read the output were not shortened. The step deck was not cut further and no cut of it was tried. Its 100 ns steps keep the 20 ns step chosen at commit 07dd6de, and KLU brought one run at tt from 32.5 s to 6.9 s.

### Pump

The pump decks ran 20 us at a fixed 0.2 ns step and read the last 5 us. At ss_cold_rclow, the slowest corner, the mean output over 4 us to 5 us lay within 16 uV of the settled one at every load and over 6 us to 7 us within 1 uV. Both decks now run 8 us and read 6 us to 8 us, 20 clock periods. A 0.5 ns step was tried and dropped, because it moved the ripple by up to 20 % (2.13 mV to 2.55 mV at tt and no load).

| Load at tt | droop (mV), ripple (mV), efficiency (%), 20 us run | the same, 8 us run |
|---|---|---|
| 0 | 27.244, 2.13028, 0 | 27.244, 2.13029, 0 |
| 10 uA | 63.679, 4.0473, 49.8725 | 63.679, 4.0473, 49.8725 |
| 25 uA | 118.926, 7.7979, 70.2943 | 118.926, 7.79791, 70.2943 |
| 50 uA | 212.125, 14.1489, 79.8013 | 212.125, 14.1489, 79.8013 |
| One run of the prediction deck, 4 loads | 78.1 s | 30.7 s |

At ss_cold_rclow, ss_hot and ff_cold the droop and efficiency were the same in every printed digit too, and the ripple moved by at most 1 uV.

### Scheduling

The three sign-off configurations start together. The SKY130 LDO starts first at normal priority, and the SG13G2 LDO and the pump run beside it at nice 10, so they take what it leaves idle. Its faults check gives each fault a third of the run's cores, which is one core on a two-core machine, and runs two faults at a time, so the miller_tenth fault's 30 loop runs go one after another on one core. In the eb36e97 run that fault ran for 120 s, while the SG13G2 run used the other core. Once the SKY130 run had ended, the SG13G2 run took both cores for its last 145 s, and in the 6a5f29b run for its last 144 s. Set `SIGNOFF_JOBS=1` to run the configurations one after the other.

Each fault's build was `make netlist layout`, which sized, netlisted and drew both kits in the copy, because the patches change lib/pamsize/ldo.tcl. The two builds took 156 s side by side in the sign-off run of commit 5448b48. The faults check only the SKY130 configuration, so they now run `make ldo-sky130`, the netlist and layout of the SKY130 LDO alone, which took 41 s in the eb36e97 run.

The signoff rule also passed on the exit status of `echo`, not of `signoff`, so a SIGNOFF FAIL or ERROR left the stage green. It now passes on signoff's own.

The unit test files run side by side, one for each core (`TEST_JOBS` sets another count), the largest first, and each file's output is printed when it ends. On two cores they took 96 s in the 6a5f29b run, against 145 s for the same files one after another on that machine. ldo.test alone takes about 71 s, most of it in sizing runs that the tests make with changed specifications.

## Where the time went earlier

Most of the saving is the Newton fix (doc/sizing.md). The SG13G2 operating points no longer spend 5,000 iterations and then a source-stepping ramp at tt, and no run of either kit falls back to anything slower than Newton's method.

The rest comes from the benches. Each change was compared at tt on the extracted SG13G2 layout first, by running the bench's old and new bodies on the same header and netlist, and then over every corner in the sign-off runs.

| Bench | Before | After | Figure at tt, before and after | One run at tt, SG13G2, before and after |
|---|---|---|---|---|
| dropout | powers up from 0 V in 10 us, holds to 50 us, ramps to 1.8 V at 150 us, 0.1 us maximum step | starts at the guessed operating point and ramps to 1.8 V in 40 us, 0.2 us maximum step | SG13G2 98.392 mV and 98.376 mV, SKY130 111.219 mV and 111.166 mV (ss_hot on SG13G2: 131.230 mV and 131.218 mV) | 46 s and 4.3 s |
| step | the load steps at 10 us, the run lasts 30 us | the load steps at 2 us, the run lasts 12 us | SG13G2 7.3184 % and 7.3184 %, SKY130 6.0530 % and 6.0530 % | 25 s and 20 s |
| prediction check | one ngspice run for each load | one ngspice run for every load of a corner and bench, 120 runs down to 52 | the 208 comparison lines are identical | 302 s and 268 s of CPU for the whole check, the mean of five pairs |

A DC sweep gave the same dropout (98.40 mV at tt on SG13G2) in 4.5 s, but it was not kept, because DC sweeps proved unreliable on SKY130 (below).

Two benches keep their old transients, because each faster form failed somewhere:

- Line regulation still ramps the input over 65 us. Solving the operating point again at 3.0 V and 3.6 V from the fitted guesses failed by Newton at ss_cold_rchigh on SG13G2 and at sf_cold and sf_cold_rchigh on SKY130, all at 0.1 mA, because those supplies and temperatures are far from the corners that the guesses were fitted to. A DC sweep of the input stopped converging near 3.03 V on the SKY130 schematic at tt and 10 mA under the HSPICE compatibility mode that signoff sets for SKY130. A 17 us ramp with 6 us holds did not settle, and read 0.025 % against 0.0068 % at tt and 10 mA.
- Start-up keeps its 0.1 us maximum step. With 0.5 us the SKY130 run at fs_hot_rclow and 0.1 mA ended with the pass gate at -0.90 V and VOUT at 3.63 V, where 0.25 us and 0.1 us both gave 2.0045 V.

## Earlier runs

The runs below were recorded before this budget was measured stage by stage. Their 2-core figure is the CPU time divided by two, an estimate that later proved optimistic.

| Commit | Cores | Wall time of `.ci/run` | CPU time | Sign-off verdict | 2-core estimate |
|---|---|---|---|---|---|
| 4fd6b0b | 8 | 6 min 32 s (signoff spec 379 s of it) | 46 min | SIGNOFF PASS | about 24 min |
| 2eb278e | 8 | 7 min 25 s (signoff spec 433 s of it) | 50 min | SIGNOFF PASS | about 26 min |
| 987df75 | 8 | 6 min 1 s (signoff spec 296 s of it) | not measured | SIGNOFF PASS | not estimated |
| 47bc596 | 8 | 14 min 52 s (signoff spec 356 s, faults 331 s) | 75.5 min | SIGNOFF FAIL, the half_pass_width fault gave no dropout at two corners | about 38 min |
| a3196e3 | 8 | 13 min 16 s (signoff spec 271 s, faults 347 s) | 65.6 min | SIGNOFF PASS | about 33 min |
| 7f1c84d | 8 | 16 min 7 s (signoff spec 348 s, faults 384 s) | 76.7 min | SIGNOFF PASS | about 38 min |
| 9000a29 | 8 | 11 min 28 s (signoff spec 254 s, faults 251 s) | 53.4 min | SIGNOFF PASS | about 27 min |
| d8882d1 | 8 | 33 min 45 s, beside the SG13G2 crossing study on the same cores (SKY130 spec 1215 s and faults 402 s, SG13G2 spec 1293 s) | 161.4 min | SIGNOFF PASS for both | not estimated, the machine was shared |
| 7f74b6e | 8 | 26 min 56 s (SKY130 spec 895 s and faults 396 s beside SG13G2 spec 995 s) | 157.9 min | SIGNOFF PASS for both | about 79 min, over the limit |
| 743379c | 8 | 18 min 23 s | 105.9 min | SIGNOFF PASS for both | about 53 min |
| a32a9cf | 8 | 15 min 43 s (SKY130 spec 405 s and faults 287 s beside SG13G2 spec 482 s, then the pump's spec 35 s) | 86.5 min | SIGNOFF PASS for both LDOs, SIGNOFF OPEN for the pump (its rows wait for a layout) | about 43 min |
| 4ff72b6 | 2 | 63 min 23 s (SKY130 spec 1237 s and faults 563 s, SG13G2 spec 1408 s) | not recorded | SIGNOFF PASS for both LDOs, SIGNOFF OPEN for the pump | measured, over the limit |
