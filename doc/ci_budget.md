# CI budget

CI must end within 60 minutes on a machine with only two cores. Each landing records its own run here, read from `.ci/run` and the sign-off log, so that a stage that grows is seen before it reaches the limit.

## Budget

| Stage | Budget on 8 cores | Budget on 2 cores |
|---|---|---|
| Tables, both kits | 0.5 min | 1 min |
| Sizing, both kits | 1 min | 1 min |
| Unit tests | 1.5 min | 3 min |
| Netlists and layout | 1 min | 2 min |
| Prediction check, LDO on both kits and the pump | 2.5 min | 6 min |
| signoff, SKY130 LDO, with three faults | 13 min | 39 min |
| signoff, SG13G2 LDO | run beside the SKY130 sign-off | not yet within budget |
| signoff, pump on the schematic | 1 min | 2 min |
| Reserve | | 10 min |
| Total | under 19 min | under 60 min |

## Runs

The 2-core figure of a run is its CPU time divided by two, because the sign-off simulations run one ngspice thread each and keep every core busy.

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

The spec check and the three planted faults take most of the time. Each fault rebuilds the sizes, netlist and layout in a copy, extracts it again and simulates its one row at every corner, or runs the prediction check at tt. It runs 142 simulations on the netlist extracted with wire resistance, at eight corners and over 30 mismatch samples. On one earlier layout at seven corners, the extraction with wire resistance made the spec check about four times slower than capacitance alone (171 s against 45 s). It is kept because the regulator then loses a further 9 mV of dropout at 10 mA in its wiring, which capacitance alone does not show.

From d8882d1 on, `make check` also signs off the SG13G2 LDO, beside the SKY130 one when the machine has four cores or more, and the prediction check runs at eight corners of each kit. On eight cores CI still ends in 27 minutes, but the CPU time has tripled, so a machine with two cores would need about 79 minutes, over the 60-minute limit. Most of the growth is the SG13G2 sign-off. At -40 C its start-up node sits in weak inversion, and ngspice needs thousands of Newton steps for each operating point of the extracted layout (the benches allow 5000), about 40 s of CPU each where the other corners take a few seconds. A SG13G2 sign-off run on its own took 45 CPU minutes. A start-up branch that holds its node firmly low at every corner is the way to bring CI back under budget on two cores. A wider pull-down (80 um) holds the node at 20 mV on the schematic, but the extracted layout then still fell back to transient operating points at four corners with the standard Newton limit, so it was not taken.

From a32a9cf on, CI also sizes the charge pump, runs its prediction check (eight pump testbench runs at four corners, about 3.5 CPU minutes) and signs it off on the schematic (the same eight runs again). The pump adds about 7 CPU minutes. The CPU time of the whole run varies from run to run on this machine, mostly in the SG13G2 sign-off, so the 2-core estimate is still close to the limit.

