# Crossing studies

The locked corners pair each process with one temperature, one supply and one passive corner. The specification's ranges allow other crossings, so the LDO was run outside CI at the ones that bear on its rows: slow and cold, fast and hot at low supply, and the resistor and capacitor corners against the transistor corners. Every crossing that found a fault, or that binds a row, is kept as a corner of `signoff/ldo_KIT.toml` and runs in CI, or stands in `signoff/pending` until it is mended. The study corners are the same on both kits, with the SG13G2 passives at bcs for low and wcs for high.

## Corners

| Corner | Process | VIN (V) | Temperature (C) | Passives | Where it runs |
|---|---|---|---|---|---|
| fs_hot_rclow | fs | 3.6 | 125 | low | CI |
| sf_cold_rchigh | sf | 3.0 | -40 | high | CI |
| ss_cold_rchigh | ss | 3.0 | -40 | high | CI |
| ss_cold_rclow | ss | 3.0 | -40 | low | crossing study |
| ff_hot_lowvin_rclow | ff | 3.0 | 125 | low | crossing study |
| ff_hot_lowvin_rchigh | ff | 3.0 | 125 | high | crossing study |
| ss_hot_rclow | ss | 3.0 | 125 | low | crossing study |
| ff_cold_rchigh | ff | 3.6 | -40 | high | CI |
| fs_hot_lowvin_rclow | fs | 3.0 | 125 | low | crossing study |
| sf_cold_highvin_rchigh | sf | 3.6 | -40 | high | CI |

The bias current of the constant-gm reference follows the thermal voltage over the resistor (the SKY130 resistor has almost no temperature coefficient in the kit's models), so hot with low passives gives the most current and the least light-load margin, and cold with high passives gives the lowest unity-gain frequency. Cold at 3.6 V with high passives, the pass device is strongest while the zero resistor is largest, which is where the earlier SG13G2 loop lost its margin.

## What was found

The hand sizes were first run on the schematic at the locked corners and at fs_hot_rclow, sf_cold_rchigh, ss_cold_rchigh and ff_hot_lowvin_rclow. At ss_cold_rchigh the start-up branch oscillated after the bias had started, because its 1 um by 1 um pull-down could not hold the start-up node low against the long PMOS pull-up, and the kick device kept restarting the bias. The output was then lost. The pull-down was widened to 5 um and the kick device made 0.42 um by 2 um, and ss_cold_rchigh became a CI corner so that the case stays covered.

## LDO results after extraction

You rerun the study with `signoff run signoff/crossings/ldo_KIT.toml --only drc,lvs,pex,spec`. Each configuration adds the study corners to those of `signoff/ldo_KIT.toml`, fifteen in all, and every row runs at each of them on the netlist extracted with wire resistance. The phase margin rows cover 0.1, 0.3, 1, 3 and 10 mA. The tables were taken from those runs, on the sizes given in doc/sizing.md, with the loop-gain bench's count of unity crossings and its gain an octave above the first crossing read from each run's log.

SG13G2 (129 pass fingers, two capacitor units, 6 fixed and 1 adaptive tail units, a 3 um zero resistor), taken at commit 0af4c8c. Every row is met at all fifteen corners and five loads, and every one of the 75 loop runs crosses unity exactly once.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Output voltage at 1 mA | 1.94 V to 2.06 V | 2.0010 V | ff_hot_lowvin_rclow |
| Output voltage, 30 mismatch samples | 1.94 V to 2.06 V | 1.9816 V to 2.0211 V | tt |
| Phase margin at 0.1, 1 and 10 mA | at least 45 deg | 51.9 deg | fs_hot_rclow, 0.1 mA |
| Phase margin at 0.3 and 3 mA | at least 45 deg | 68.1 deg | fs_hot_rclow, 0.3 mA |
| Unity crossings | one | one at every corner and load | |
| Loop gain an octave above the crossing | at most -4 dB (design target) | -5.04 dB | ss_cold_rchigh, 10 mA |
| Unity-gain frequency at 10 mA | at least 1 MHz | 1.39 MHz | ss_hot |
| Dropout at 10 mA | at most 200 mV | 124.2 mV | ss_hot |
| Quiescent current | at most 30 uA | 21.7 uA | ss_hot_rclow, 10 mA |
| Line regulation | at most 1 % | 0.0071 % | fs_hot, 10 mA |
| Start-up | 1.94 V to 2.06 V | 1.9981 V to 2.0022 V | ff_hot_lowvin_rclow |
| Undershoot (stretch) | at most 10 % | 12.4 %, missed | ss_hot |
| Overshoot on release (stretch) | at most 10 % | 14.9 %, missed | ss_hot |
| Supply-to-output gain, 10 Hz to 100 MHz (stretch) | at most 0 dB | +5.3 dB, missed | ff_cold_rchigh, 10 mA |
| Supply rejection at 1 MHz (stretch) | none | 0.46 dB to 7.5 dB | |

Over 30 mismatch samples at fs_hot_rclow (`signoff sim signoff/ldo_ihp.toml op --corner fs_hot_rclow --samples 30`, extracted), the quiescent current spans 15.03 uA to 16.10 uA at 0.1 mA, 15.52 uA to 16.57 uA at 1 mA and 21.06 uA to 22.06 uA at 10 mA (sigma 0.24 uA to 0.25 uA).

SKY130 (162 pass fingers, one capacitor unit, 2 fixed and 1 adaptive tail units, a 2 um zero resistor), taken at commit a3de687, where ff_cold_rchigh and sf_cold_highvin_rchigh became CI corners of SKY130 as well. Every row is met at all fifteen corners and five loads, and every one of the 75 loop runs crosses unity exactly once.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Output voltage at 1 mA | 1.94 V to 2.06 V | 2.0009 V | fs_hot_rclow |
| Output voltage, 30 mismatch samples | 1.94 V to 2.06 V | 1.9705 V to 2.0267 V | tt |
| Phase margin at 0.1, 1 and 10 mA | at least 45 deg | 52.4 deg | fs_hot_rclow, 0.1 mA |
| Phase margin at 0.3 and 3 mA | at least 45 deg | 71.9 deg | fs_hot_rclow, 0.3 mA |
| Unity crossings | one | one at every corner and load | |
| Loop gain an octave above the crossing | at most -4 dB (design target) | -4.55 dB | sf_cold_rchigh, 10 mA |
| Unity-gain frequency at 10 mA | at least 1 MHz | 1.39 MHz | ff_hot_lowvin_rchigh |
| Dropout at 10 mA | at most 200 mV | 136.8 mV | ss_hot |
| Quiescent current | at most 30 uA | 21.4 uA | ss_hot_rclow, 10 mA |
| Line regulation | at most 1 % | 0.011 % | ss_hot_rclow, 10 mA |
| Start-up | 1.94 V to 2.06 V | 1.9981 V to 2.0025 V | fs_hot_rclow |
| Undershoot (stretch) | at most 10 % | 12.8 %, missed | ss_hot |
| Overshoot on release (stretch) | at most 10 % | 14.5 %, missed | ss_hot |
| Supply-to-output gain, 10 Hz to 100 MHz (stretch) | at most 0 dB | +2.7 dB, missed | ss_cold_rchigh, 10 mA |
| Supply rejection at 1 MHz (stretch) | none | 0.17 dB to 9.3 dB | |

Over 30 mismatch samples at fs_hot_rclow (extracted), the SKY130 quiescent current spans 13.58 uA to 15.57 uA at 0.1 mA, 13.74 uA to 15.74 uA at 1 mA and 18.46 uA to 20.48 uA at 10 mA (sigma 0.42 uA to 0.43 uA).

The earlier SKY130 design (156 pass fingers, two capacitor units, 8 tail units, commit a3196e3) kept 55.5 deg at every corner and load of the study. The redesign keeps 52.4 deg, 3 deg less, at the same corner and load: fs_hot_rclow at 0.1 mA, where the reference runs fastest and the light-load crossing is closest to the output pole. The load steps are slower than before (doc/sizing.md, Known limits).

### Fast input ramp

The start-up deck ramps the input from 0 V to the corner's supply twice, in 10 us and then in 0.1 us, into the 2.0 V resistor load for 0.1 mA or 10 mA and 100 pF. Each cell gives the highest output on the 0.1 us ramp (startup_peak, at most 2.2 V, a binding row), then the highest on the 10 us ramp (ramp_peak, under 2.1 V, a stretch row), in volts. They were run with `signoff sim signoff/crossings/ldo_KIT.toml startup --at iload=0.1m,10m` on the extracted netlists of commit 07dd6de, which added the start-up clamp.

| Corner | SG13G2 0.1 mA | SG13G2 10 mA | SKY130 0.1 mA | SKY130 10 mA |
|---|---|---|---|---|
| tt | 2.002 / 2.054 | 1.999 / 2.029 | 2.003 / 2.062 | 1.999 / 2.027 |
| ss_hot | 2.002 / 2.006 | 1.998 / 1.998 | 2.004 / 2.067 | 1.998 / 2.030 |
| ff_cold | 2.002 / 2.051 | 1.999 / 2.026 | 2.006 / 2.060 | 1.999 / 2.024 |
| sf_cold | 2.001 / 2.001 | 1.999 / 1.999 | 2.003 / 2.040 | 1.999 / 2.016 |
| fs_hot | 2.009 / 2.066 | 1.998 / 2.032 | 2.010 / 2.074 | 1.999 / 2.035 |
| fs_hot_rclow | 2.023 / 2.065 | 1.999 / 2.029 | 2.022 / 2.075 | 1.999 / 2.032 |
| sf_cold_rchigh | 2.001 / 2.001 | 1.999 / 1.999 | 2.001 / 2.001 | 1.999 / 2.000 |
| ss_cold_rchigh | 2.001 / 2.001 | 1.998 / 1.998 | 2.001 / 2.001 | 1.999 / 1.999 |
| ff_cold_rchigh | 2.001 / 2.001 | 1.999 / 1.999 | 2.001 / 2.082 | 1.999 / 2.033 |
| sf_cold_highvin_rchigh | 2.001 / 2.001 | 1.999 / 1.999 | 2.001 / 2.075 | 1.999 / 2.027 |
| ss_cold_rclow | 2.002 / 2.040 | 1.999 / 2.005 | 2.009 / 2.053 | 1.999 / 2.017 |
| ff_hot_lowvin_rclow | 2.022 / 2.062 | 1.999 / 2.035 | 2.020 / 2.066 | 1.999 / 2.037 |
| ff_hot_lowvin_rchigh | 2.003 / 2.055 | 1.998 / 2.033 | 2.004 / 2.068 | 1.999 / 2.033 |
| ss_hot_rclow | 2.021 / 2.064 | 1.998 / 2.023 | 2.021 / 2.068 | 1.998 / 2.026 |
| fs_hot_lowvin_rclow | 2.022 / 2.058 | 1.999 / 2.025 | 2.020 / 2.065 | 1.999 / 2.037 |

Every corner meets both rows on both kits, and the output 20 us after the fast ramp lies within 1.9981 V to 2.0025 V everywhere. The fast-ramp peak is highest where the reference runs fastest (hot with low passives, 0.1 mA): the clamp lets go about 1 us after the ramp, and the amplifier's soft start then overshoots by about 20 mV. Before the clamp, the SG13G2 schematic reached 2.89 V at fs_hot_rclow and 2.92 V at ff_cold_rchigh at 0.1 mA. The 10 us ramp peaks higher at most corners, up to 2.082 V on SKY130 at ff_cold_rchigh and 0.1 mA. Those peaks meet their stretch row, and their cause was not traced.

### Load and line steps

Both studies were run again at commit ddfca27 with `signoff run signoff/crossings/ldo_KIT.toml --only drc,lvs,pex,spec`, on the layouts of this release, which are those of the studies above. Every binding row was met at all fifteen corners on both kits. The tables give the step rows, each the worst over the loads that its row runs: the load step from 0.1 mA to 10 mA and its release with 1 us and with 100 ns edges, and the largest rise and fall of the output while the input steps from 3.6 V to 3.0 V and back with 1 us edges, at 0.1 mA and 10 mA. All six are stretch rows, and the transient boost that must bring the 1 us steps under 10 % is not built yet (doc/sizing.md, Known limits).

SKY130:

| Corner | Undershoot, 1 us (%) | Release overshoot, 1 us (%) | Undershoot, 100 ns (%) | Overshoot, 100 ns (%) | Line step rise (mV) | Line step fall (mV) |
|---|---|---|---|---|---|---|
| tt | 9.9 | 11.4 | 26.5 | 25.2 | 105 | 124 |
| ss_hot | 13.0 | 14.6 | 31.4 | 29.9 | 128 | 149 |
| ff_cold | 8.1 | 8.9 | 23.3 | 21.5 | 82 | 102 |
| sf_cold | 8.6 | 9.9 | 23.1 | 22.3 | 111 | 144 |
| fs_hot | 12.2 | 13.1 | 30.4 | 28.3 | 106 | 117 |
| fs_hot_rclow | 11.4 | 11.6 | 29.9 | 27.2 | 84 | 94 |
| sf_cold_rchigh | 8.8 | 10.8 | 23.0 | 22.6 | 158 | 210 |
| ss_cold_rchigh | 8.9 | 10.5 | 23.5 | 23.3 | 159 | 213 |
| ff_cold_rchigh | 8.8 | 11.1 | 23.4 | 22.4 | 161 | 213 |
| sf_cold_highvin_rchigh | 8.8 | 10.9 | 22.8 | 22.6 | 158 | 210 |
| ss_cold_rclow | 8.3 | 8.4 | 23.8 | 22.5 | 84 | 102 |
| ff_hot_lowvin_rclow | 11.3 | 11.7 | 29.7 | 27.5 | 84 | 94 |
| ff_hot_lowvin_rchigh | 12.8 | 14.6 | 30.5 | 29.3 | 129 | 150 |
| ss_hot_rclow | 11.4 | 11.8 | 30.1 | 28.1 | 83 | 93 |
| fs_hot_lowvin_rclow | 11.4 | 11.8 | 30.1 | 27.7 | 84 | 94 |

SG13G2:

| Corner | Undershoot, 1 us (%) | Release overshoot, 1 us (%) | Undershoot, 100 ns (%) | Overshoot, 100 ns (%) | Line step rise (mV) | Line step fall (mV) |
|---|---|---|---|---|---|---|
| tt | 10.1 | 12.3 | 30.6 | 29.7 | 89 | 161 |
| ss_hot | 12.4 | 14.8 | 34.2 | 33.8 | 103 | 149 |
| ff_cold | 8.4 | 10.0 | 28.3 | 26.8 | 76 | 139 |
| sf_cold | 10.1 | 12.6 | 28.8 | 28.4 | 97 | 259 |
| fs_hot | 11.2 | 12.5 | 33.4 | 32.0 | 81 | 106 |
| fs_hot_rclow | 9.9 | 10.4 | 31.9 | 29.9 | 66 | 75 |
| sf_cold_rchigh | 11.3 | 14.4 | 28.4 | 29.2 | 130 | 257 |
| ss_cold_rchigh | 11.3 | 14.4 | 28.8 | 29.6 | 131 | 269 |
| ff_cold_rchigh | 10.9 | 13.9 | 28.2 | 28.7 | 126 | 254 |
| sf_cold_highvin_rchigh | 11.0 | 14.1 | 28.3 | 28.9 | 130 | 257 |
| ss_cold_rclow | 8.9 | 10.7 | 28.9 | 27.7 | 78 | 151 |
| ff_hot_lowvin_rclow | 9.9 | 10.4 | 31.7 | 29.6 | 66 | 74 |
| ff_hot_lowvin_rchigh | 12.0 | 14.3 | 33.7 | 33.1 | 100 | 141 |
| ss_hot_rclow | 10.1 | 10.8 | 32.3 | 30.7 | 68 | 78 |
| fs_hot_lowvin_rclow | 10.0 | 10.5 | 32.1 | 30.3 | 66 | 75 |

The 1 us steps miss 10 % at most corners, worst at ss_hot (undershoot 13.0 % and release overshoot 14.6 % on SKY130, 12.4 % and 14.8 % on SG13G2), where the reference runs slowest and the fixed tail is smallest against the gate's swing. The line steps are worst cold with high passives at 0.1 mA, where the output falls by up to 213 mV on SKY130 and 269 mV on SG13G2.

### The earlier SG13G2 design

The design of commit d8882d1 (124 pass fingers, three capacitor units, 16 fixed tail units, a 7 um zero resistor) missed the margin at 1 mA after extraction: 34.9 deg at ff_cold_rchigh and 39.1 deg at sf_cold_highvin_rchigh. Its loop gain lay within a few dB of unity from about 1 MHz to 10 MHz at 1 mA and 3 mA, above the zero of its 7 um resistor, which stands at 1.45 times nominal at the cold wcs corners. The crossing slid along that shelf with corner and load. On the schematic at ff_cold_rchigh and 1 mA the loop crossed unity once, at 7.3 MHz, with 29.5 deg, just ahead of a poorly damped pair of poles near 8 MHz. An earlier reading of these runs as a second crossing near 7 MHz was wrong: the runs show one crossing that wanders along the shelf. The sizing model of that release judged the loop at one crossing that it found by bisection, at 1.7 MHz with 128 deg.

## Charge pump on SKY130

The pump's locked corners pair slow with hot at the low supply and fast with cold at the high supply. The charge switch is weakest slow and cold at the low supply, where its threshold at VSB = VDD is highest, and the crossover at each clock edge is largest fast and hot at the high supply. ss at -40 C and 1.62 V with low capacitors (ss_cold_rclow) is a corner of `signoff/pump_sky130.toml`, so it runs in CI and binds the sizing. The other crossings run outside CI with `signoff run signoff/crossings/pump_sky130.toml --only spec`, on the schematic, since the pump has no layout yet.

The table was taken from that run on the sizes of this release (seven flying capacitor units a side). Every corner meets both rows on the schematic, with the droop at most 0.245 V against 0.4 V and the ripple at most 16.8 mV against 40 mV.

| Corner | Process | VDD (V) | Temperature (C) | Passives | Droop 0 uA (mV) | Droop 50 uA (mV) | Ripple 50 uA (mV) | Efficiency (%) |
|---|---|---|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical | 22.0 | 210.8 | 14.41 | 81.1 |
| ss_hot | ss | 1.62 | 125 | high | 19.6 | 195.7 | 10.68 | 82.1 |
| ff_cold | ff | 1.98 | -40 | low | 27.9 | 233.0 | 16.76 | 80.5 |
| ss_cold_rclow (CI) | ss | 1.62 | -40 | low | 24.1 | 240.5 | 13.89 | 81.6 |
| ff_hot_rclow | ff | 1.98 | 125 | low | 41.6 | 245.0 | 15.28 | 77.8 |
| ff_hot_rchigh | ff | 1.98 | 125 | high | 33.2 | 195.2 | 13.98 | 78.5 |
| fs_hot_rclow | fs | 1.98 | 125 | low | 33.5 | 240.7 | 14.71 | 79.1 |
| ss_hot_rclow | ss | 1.62 | 125 | low | 24.7 | 241.7 | 12.10 | 81.1 |
| sf_cold_rclow | sf | 1.62 | -40 | low | 31.2 | 243.5 | 13.09 | 81.0 |
| ss_cold_rchigh | ss | 1.62 | -40 | high | 19.2 | 192.3 | 12.72 | 82.7 |
| ff_cold_lowvdd_rclow | ff | 1.62 | -40 | low | 25.3 | 235.8 | 14.99 | 81.2 |
| tt_lowvdd_rclow | tt | 1.62 | 27 | low | 22.0 | 237.2 | 13.80 | 81.3 |
| tt_highvdd_rclow | tt | 1.98 | 27 | low | 33.2 | 243.2 | 16.17 | 79.0 |

The low capacitors set the droop more than the process does, because the droop is mostly I/(2 f Cfly). Fast and hot at the high supply gives the most droop without load (41.6 mV) and the lowest efficiency, from the crossover current at the clock edges.

