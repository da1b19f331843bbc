# pamsize

pamsize turns a regulator specification into sized, laid-out and extracted PMOS-pass LDOs, and sizes a charge-pump doubler from the same tables. It is a Tcl tool that runs under tclsh and inside Magic. This release builds the gm/ID tables of both kits (SKY130 and IHP SG13G2) from ngspice sweeps, sizes the LDO cell `pamsize_ldo` on both kits from its specification (`specs/ldo.tcl`) at the locked corners and the crossing corners of each sign-off configuration, checks the predicted figures against ngspice, and lays the LDO out whole on both kits with the same Magic Tcl, which the sign-off command then judges. It also sizes the cross-coupled charge-pump doubler `pamsize_pump` on SKY130 from `specs/pump.tcl` at netlist level, predicts its droop and ripple and holds them against ngspice. The pump's layout belongs to a later release, and every item not yet built stands in `signoff/pending`.

## Using it

You need two commands.

| Command | What it does |
|---|---|
| `make` | Builds the device tables, the sizes and predictions (`build/KIT/ldo.sizes`, `build/KIT/ldo.predict`, and `build/sky130/pump.sizes`, `build/sky130/pump.predict`), the benches' node guesses (`build/KIT/ldo_guess.spice`), the netlists and the LDO layouts (`build/KIT/pamsize_ldo.gds`), from source, with as many jobs as the machine has cores |
| `make layout` | Draws the LDO of each kit in Magic from its sizes (`bin/pamsize layout ldo KIT`, see doc/layout.md) |
| `make tables` | Builds only the device tables, one ngspice sweep for each kit and corner, side by side (see doc/tables.md) |
| `make check-predict` | Compares the predictions with ngspice on the schematic netlists (see doc/sizing.md and doc/pump.md); `KIT=sky130 BLOCKS=pump CORNERS=tt` narrows it |
| `make speed` | Times one start-up run at tt and 0.1 mA on the SKY130 schematic through `signoff sim`, the unit in which doc/ci_budget.md gives the CI budget |
| `make check-newton` | Checks that every operating point of the last sign-off runs and prediction checks was reached by Newton's method alone within 100 iterations (see doc/sizing.md) |
| `make check` | Builds the tables and sizes, runs the unit tests (`tclsh tests/all.tcl`), builds everything, runs the prediction check of the LDO on both kits and of the pump, then `signoff run signoff/ldo_sky130.toml` with its planted faults, `signoff run signoff/ldo_ihp.toml` and `signoff run signoff/pump_sky130.toml` (all three started together, the last two at lower priority), then the Newton check, and prints `signoff/pending`. Each stage prints the seconds it took, and the end gives each stage in units of one short start-up run (`make speed`, see doc/ci_budget.md) |

A unit test that fails and is listed in `signoff/pending` as `pamsize:miss:TEST` is reported as a listed miss and does not fail the run. Such a test that passes fails the run until its row is removed.

CI runs `.ci/run`, which installs what it uses and then calls `make check`.

## Tools

pamsize needs tclsh 8.6, make, Magic, netgen, ngspice, KLayout with a Python that imports its klayout module (named by `$PYTHON_EXE`), and the sky130A and ihp-sg13g2 PDKs under `$PDK_ROOT`. It also needs `signoff`, the sign-off command installed on the design machines. `signoff` runs the kit's DRC and LVS, extracts parasitics, runs the project's testbenches in `benches/` on the netlist extracted with wire resistance, at the locked corners of `signoff/ldo_KIT.limits.toml`, at the crossing corners that `signoff/ldo_KIT.toml` adds (three on SKY130, five on SG13G2) and over 30 mismatch samples, and holds each figure against the specification. The pump has no layout yet, so `signoff/pump_sky130.toml` holds its rows on the schematic, at the locked corners of `signoff/pump_sky130.limits.toml` and one crossing. Only a last line of `SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, and no release is cut while that file holds a row.

No Debian package that the project asks for was missing, so no substitute is used.

## The LDO

| Port | Direction | Description |
|---|---|---|
| VIN | supply | Input, 3.0 V to 3.6 V |
| VOUT | output | 2.0 V, 0.1 mA to 10 mA into 100 pF |
| SENSE | input | Top of the divider, tied to VOUT at the load |
| VREF | input | Reference, 1.2 V |
| VSS | ground | Ground and substrate |

The regulator contains a constant-gm bias reference with a start-up branch, an NMOS-input error amplifier with a PMOS mirror load, the thick-oxide PMOS pass device, Miller compensation (Cc in series with Rz from the pass gate to VOUT) and a 200 k over 300 k divider, so Vout = 1.2 V x (1 + 200/300) = 2.000 V. A start-up clamp holds the pass gate at VIN until the bias reference runs, so that a 0.1 us input ramp from 0 V leaves the output under 2.2 V. The clamp does not act while the reference runs, so it does not limit the output when the input returns quickly from a dip below 3.0 V that left the reference running, and on SKY130 such a return takes the output well above 2.2 V. Besides the locked rows, both LDO configurations hold the phase margin at 0.3 mA and 3 mA and the fast-ramp peak and settled output, and print as stretch rows the peak on the 10 us ramp, the supply-to-output gain to 100 MHz, the overshoot on release, the load steps with 100 ns edges and the largest rise and fall of the output while the input steps between 3.6 V and 3.0 V with 1 us edges. The sizing procedure and its predictions are described in doc/sizing.md.

## The charge pump

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V |
| CLK | input | 10 MHz at VDD levels |
| VOUT | output | About twice VDD, 0 to 50 uA into 100 pF |
| VSS | ground | Ground and substrate |

The doubler contains two flying MIM capacitors driven in antiphase at their bottom plates, a cross-coupled NMOS pair that charges their top plates from VDD, and a cross-coupled PMOS pair that passes the high top plate to VOUT, in an n-well that two small well switches hold at the higher top plate. Every device is thick-oxide. Besides the locked rows, its configuration holds the settling of the output over the bench's window and the largest forward bias of any junction while the supply ramps from 0 V, which is missed (0.39 V to 0.49 V against 0.3 V) and stands in `signoff/pending` with its attempts. Its sizing, predictions and start-up are described in doc/pump.md.

## Files

| Folder | Contents |
|---|---|
| bin/ | `pamsize`, the tclsh entry point (`pamsize help`) |
| lib/pamsize/ | the package: command line, kit loading, sizes and specification readers, netlist writers, corner reader, device tables, LDO and pump sizing, and the prediction check |
| lib/pamsize/layout/ | Magic Tcl that draws the LDO from the sizes file on either kit, with no kit name or rule value of its own |
| kits/ | kit data, one Tcl file a kit, with each kit's layout rules, layers and generator parameters in its `layout` entry; kits/ihp-sg13g2-fix.py adds the rhigh layers that Magic leaves out of SG13G2 GDS |
| specs/ | the specifications, one Tcl file a block |
| benches/ | ngspice testbenches used by signoff |
| signoff/ | sign-off configuration, copies of the locked limits, and `pending` |
| tests/ | tcltest files, tests/cases (the inputs the tests use) and tests/faults (the planted faults, each a patch that says it is a deliberate test bug) |
| doc/ | the design review, the device tables, the sizing, the layout, the crossing study, the CI budget and the design notes |
