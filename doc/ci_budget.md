# CI budget

CI must end within 60 minutes on a machine with only two cores. Each landing records its own run here, read from `.ci/run` and the sign-off log, so that a stage that grows is seen before it reaches the limit.

## Budget

| Stage | Budget on 8 cores | Budget on 2 cores |
|---|---|---|
| Tables, both kits | 0.5 min | 1 min |
| Sizing, both kits | 1 min | 1 min |
| Unit tests | 1.5 min | 3 min |
| Netlists and layout | 1 min | 2 min |
| Prediction check, both kits | 1.5 min | 4 min |
| signoff, SKY130 LDO, with three faults | 13 min | 39 min |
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

The spec check and the three planted faults take most of the time. Each fault rebuilds the sizes, netlist and layout in a copy, extracts it again and simulates its one row at every corner, or runs the prediction check at tt. It runs 142 simulations on the netlist extracted with wire resistance, at eight corners and over 30 mismatch samples. On one earlier layout at seven corners, the extraction with wire resistance made the spec check about four times slower than capacitance alone (171 s against 45 s). It is kept because the regulator then loses a further 9 mV of dropout at 10 mA in its wiring, which capacitance alone does not show.
