# CI budget

CI must end within 60 minutes on a machine with only two cores, and within 45 minutes while the repairs of the operating points, the loop, the power-up and the pump are under way, so that those issues have room. Each landing that adds simulations records a run of `.ci/run` here, measured on a clean clone with shared/ beside it and an empty HOME, never estimated. `make check` prints the seconds of each stage as it runs, and `.ci/run` adds the install and the total.

## Budget

| Stage | Budget on 8 cores | Budget on 2 cores |
|---|---|---|
| Install | 0.5 min | 0.5 min |
| Tables, both kits | 0.5 min | 1 min |
| Sizing, both kits and the pump | 1 min | 1.5 min |
| Unit tests, with the netlists | 1.5 min | 2 min |
| Layouts | 0.5 min | 0.5 min |
| Prediction check, LDO on both kits and the pump | 1.5 min | 3.5 min |
| signoff, SKY130 LDO with three faults | 8 min | 16 min |
| signoff, SG13G2 LDO | beside the SKY130 sign-off | 6 min |
| signoff, pump on the schematic | 1 min | 1.5 min |
| Newton check | 0.5 min | 0.5 min |
| Reserve | | 12 min |
| Total | under 15 min | under 45 min |

## Measured runs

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

## Where the time went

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
