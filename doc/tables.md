# Device tables

The sizing step reads its transistors from gm/ID tables, one for each kit, device and corner. They are built from ngspice sweeps of the two thick-oxide devices that the regulators use, so every sizing equation sees the same models that the benches do.

| Kit | NMOS | PMOS | Models |
|---|---|---|---|
| sky130 | sky130_fd_pr__nfet_g5v0d10v5 | sky130_fd_pr__pfet_g5v0d10v5 | libs.tech/combined/sky130.lib.spice, sections tt, ss, ff, sf, fs |
| ihp-sg13g2 | sg13_hv_nmos | sg13_hv_pmos | the kit's .spiceinit and cornerMOShv.lib, sections mos_tt, mos_ss, mos_ff, mos_sf, mos_fs |

## Building them

You build every table with `make tables`. It runs `bin/pamsize tables KIT --corner NAME` once for each kit and corner, side by side, and each run writes two files:

    build/KIT/tables/nmos_CORNER.tsv
    build/KIT/tables/pmos_CORNER.tsv

The corners are those of the kit's locked limits (signoff/ldo_sky130.limits.toml and signoff/ldo_ihp.limits.toml), with their model section and temperature. `bin/pamsize corners KIT` prints them. The resistor and capacitor corners play no part in a transistor table.

| Corner | Process | Temperature |
|---|---|---|
| tt | tt | 27 C |
| ss_hot | ss | 125 C |
| ff_cold | ff | -40 C |
| sf_cold | sf | -40 C |
| fs_hot | fs | 125 C |

Each run works in its own folder, build/KIT/tables/run_CORNER, which keeps the deck (sweep.sp) and the ngspice log. ngspice runs with one thread. The tables are generated files and are never committed. On the 8-core design machine `make tables` takes about 16 s of wall time and 95 s of CPU time for both kits.

## The sweep

One deck sweeps VGS from 0 V to 3.6 V in 25 mV steps for every combination of the points below. The PMOS is driven from mirrored sources, so its values are given as magnitudes (VSG, VSD, VBS, a positive current).

| Axis | Points |
|---|---|
| L | 0.5, 1, 2 and 4 um on SKY130; 0.45, 1, 2 and 4 um on SG13G2 |
| VDS | 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.4, 1.8, 2.4 and 3.0 V |
| VSB | 0, 0.2, 0.4, 0.65, 0.9, 1.15, 1.4, 1.7 and 2.0 V |
| W | 10 um |

The low VDS points are there because the pass device works in triode at the dropout point. The VSB points are there because the pump's NMOS charge switches work with their source near VDD and the amplifier's input pair sits above its tail.

## Table format

A table is tab-separated text. Comment lines give the kit, device, corner, process, temperature, width and the points of each axis, then a column line, then one line for each point in the order L, VSB, VDS, VGS, and a last line `# end N` with the number of points.

| Column | Unit | Meaning |
|---|---|---|
| id | A | drain current of the 10 um device |
| gm | S | transconductance |
| gds | S | output conductance |
| cgg | F | total gate capacitance, intrinsic and both overlaps |
| cgd | F | gate-drain capacitance, intrinsic and overlap |
| vth | V | threshold from the model's operating point |
| vdsat | V | saturation voltage from the model's operating point (vdss on SG13G2) |

Both kits' models report cgg and cgd without the overlap capacitances, so the table adds cgso and cgdo (SKY130) or cgsol and cgdol (SG13G2). The two model families give the intrinsic cgd with opposite signs, and each kit file holds the sign to use.

## Lookup

The package gives three calls. Each takes the kit, the device (nmos or pmos), the corner name and a length that the table holds.

| Call | Returns |
|---|---|
| `pamsize::table::lookup KIT DEVICE CORNER L VGS VDS VSB` | a dict of vgs, id, gm, gds, cgg, cgd, vth and vdsat, with the currents, conductances and capacitances per micron of width |
| `pamsize::table::vgs_for_current KIT DEVICE CORNER L ID VDS VSB` | the VGS that gives ID amperes per micron |
| `pamsize::table::current_for_gmid KIT DEVICE CORNER L GMID VDS VSB` | the current per micron at that gm/ID, searched from the weak-inversion peak upward |

Lookups interpolate linearly in VGS, VDS and VSB. The current, gm and gds are interpolated as logarithms, so that a point in weak inversion follows the exponential. A length that is not in the table, a bias outside the swept range, a missing or truncated table, a line that does not hold eleven numbers, a point out of grid order and a non-positive current or capacitance are each an error that names the file and the line. Nothing is clamped.

## Accuracy

tests/table.test compares the tables with ngspice and with hand figures.

| Comparison | Tolerance | Result in the unit tests |
|---|---|---|
| ID and gm at four grid points, every table, against a direct operating point of the 10 um device | 1% | within |
| ID and gm 12.5 mV off the VGS grid, every table | 1% | within |
| ID and gm halfway between grid points in every axis, every table | 1% | up to 3.0% low on SKY130 and 1.6% low on SG13G2, listed as misses |
| ID and gm per micron taken to a 20 um device | 1% | up to 34% high near the SKY130 PMOS threshold (the models are binned by width), 1.5% on SG13G2, listed as misses |
| cgg and cgd against the gate current of an AC run, in saturation and in triode | 3% | within |
| gm/ID at 0.4 V overdrive against the square law 2 / (VGS - VTH), every table | 30% | within |
| vdsat at 0.4 V overdrive against (VGS - VTH) / n, every table | 0.55 to 1.1 times the overdrive | within |

The results column is from the run of `tclsh tests/table.test` on the tables built by `make tables` at the commit that added this page. The misses stand in signoff/pending as pamsize:miss rows. Note that a device drawn at another width than 10 um carries the width error above, which is largest near threshold on SKY130.
