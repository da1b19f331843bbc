# Layout

`pamsize layout ldo KIT` draws the whole LDO in Magic from `build/KIT/ldo.sizes` and writes `build/KIT/pamsize_ldo.gds` with the `.mag` files beside it. `make layout` runs it for both kits. The same Magic Tcl in `lib/pamsize/layout/` draws both kits, and everything that differs between them comes from the `layout` entry of `kits/KIT.tcl`.

## Floorplan

The pass array takes the left side. Its fingers have equal width, and its rows are split into segments with an n+ well tap between them so that no finger is far from a tap. The array sits in its own n+ well ring, tied to VIN, with a p+ substrate ring around that. VIN and VOUT straps run across the array on the strap metals, taking turns, and join a VIN header above the array and a VOUT footer below it.

The compensation capacitor units stand on the VOUT footer to the right of the pass array, with the zero resistor in its own ring above them. The amplifier, the mirror load, the bias NMOS and PMOS, and the resistors are each drawn as a group in a ring of its own, and the groups are placed in tiers to the right of a channel of vertical trunks, one trunk a net. The input pair is common-centroid between dummies, and the divider units are interleaved between dummies. Every port is labelled on metal in the top cell (VIN and VOUT on the header and footer, SENSE and VREF at the top of their trunks, VSS on the substrate bus).

## Kit layout data

The `layout` entry of a kit file holds every layer name, rule value, cut size, metal stack, tap layer, current figure and generator parameter that the scripts use, with lengths in um. The kit loader checks the entry before anything is drawn, and a missing key or a value that is not a number is an error that names the key.

| Key | Holds |
|---|---|
| `generator`, `mos`, `resistor`, `capacitor` | the kit's Magic generator namespace and the full parameter set given to each generator, `guard 0` included |
| `nmos_*`, `pmos_*`, `poly_contact`, `*_grow`, `finger_space`, `resistor_*`, `cap_*` | the layers by which a generated cell's terminals are found, and how far the terminal metal reaches past its contact |
| `metals`, `cuts`, `cut_size`, `cut_margin`, `pad_size` | the metal stack from the first contacted layer up, the cut layer between each pair, the smallest via area, the metal margin around it and the smallest pad that meets the area rule |
| `roles` | which metal carries device pins, channel tracks, trunks, the level over the trunks, the well, and each capacitor plate |
| `straps` | the metals stacked in the VIN and VOUT straps |
| `ring_bands`, `ring_cuts`, `ring_corner`, `taps` | the tap ring cross-section and the p+ and n+ tap layers |
| `groups`, `tracks`, `pass`, `compensation`, `floorplan` | spacings and widths of each drawing step |
| `current`, `current_density` | the strap current margin, the kit's current figures and the temperature they hold at |

The two kits differ where you would expect. SKY130 contacts diffusion through local interconnect and routes on metal1 to metal5, with its MIM between metal3 and metal4. SG13G2 contacts diffusion straight to Metal1, its MIM sits between Metal5 and TopMetal1, and its straps include TopMetal1.

The kits' Magic start-up files set different input units (a bare 1 is 0.01 um under SKY130's and 1 um under SG13G2's), so every script sets internal units first and converts um through one helper that reads the scale of the loaded technology. The generators' defaults differ too. SKY130's MOS generators draw a ring of their own unless told `guard 0`, and on SG13G2 `guard 1` turns a cap_cmim into an RF capacitor, so no default is relied on.

On SG13G2 the MOS and resistor generators are told to draw no via to Metal2 (`viasrc 0`, `vias 0`), so that device cells carry only Metal1, and TopMetal1 covers the whole MIM of each capacitor unit, because the kit's rule MIM.e keeps TopMetal1 that is not over the MIM 0.6 um from it. The resistor units stand 0.8 um apart on SG13G2, since the EXTBlock added around each rhigh must keep 0.31 um from the next (EXTB.b).

The netlist writer gives every MOS unit its junctions (AD, AS, PD, PS) on a continuation line, so that the instance line still ends with W and L. A unit is one finger with both strips unshared, so AD = AS = W x `end_diffusion` and PD = PS = 2 (W + `end_diffusion`), the perimeter including the gate edge as BSIM4 perMod 1 expects. `end_diffusion` is the outer strip that the kit's generator draws, 0.29 um on SKY130 and 0.34 um on SG13G2 (the z1 of the SG13G2 models, which give the same figures when AD is left out). SKY130 figures are plain um and um2, which the models' scale of 1e-6 reads as intended, and SG13G2 figures carry u and p. A device drawn alone extracts to these figures exactly (ad=2.9 pd=20.58 at w=10 on SKY130, ad=3.4p pd=20.68u on SG13G2). The pass fingers share their inner strips, which are `finger_space` long, and Magic gives each finger half of each shared strip (ad=1.45 pd=10.29, ad=1.9p pd=10.38u) and the row ends their whole outer strip. The schematic therefore counts more pass junction than the layout has, 940 um2 against 487 um2 on SKY130 and 877 um2 against 508 um2 on SG13G2. tests/netlist.test runs one unit of each kit in ngspice to check that the figures are read at the intended scale.

## Strap currents

The VIN and VOUT straps of the pass array, the header and the footer are each wide enough for the largest load of the specification (10 mA) with a margin of 1.5 at 125 C. The kit's current figures hold at a lower temperature, so they are scaled to 125 C by Black's law with an activation energy of 0.9 eV.

| Kit | Figures used | Held at | Scale to 125 C | Width for 10 mA |
|---|---|---|---|---|
| SKY130 | metal3 6.8, metal4 6.8, metal5 10.17 mA/um (the average current densities of the kit's technology LEF) | 90 C | 1/12.53 | 7.91 um |
| SG13G2 | Metal3 to Metal5 2 mA/um, TopMetal1 15 mA/um (SG13G2 Process Specification, section 2.15, Maximum Current Densities) | 105 C | 1/4.00 | 2.86 um |

The drawing stops with an error if the straps of either net add up to less than that width. Strap cuts are drawn as one via area, because the SG13G2 deck asks for wider spacing inside via arrays larger than 3 x 3 and Magic gives it only when it lays out the array itself.

## The SG13G2 rhigh mend

Magic writes an SG13G2 rhigh into GDS with pSD, SalBlock, PolyRes and HeatRes around the body, but without nSD and EXTBlock. The kit's KLayout deck recognises an rhigh only where EXTBlock, pSD and nSD overlap the poly, and Magic reads a body back as a resistor only under all of them, so without the mend the resistors drop out of DRC and extraction. `pamsize layout` therefore runs the kit's mend step on every SG13G2 GDS that Magic writes:

    $PYTHON_EXE kits/ihp-sg13g2-fix.py IN.gds OUT.gds

In each cell that holds an rhigh body it adds an nSD (7/0) copy of each pSD shape (rule Rhi.b asks that the two are identical) and an EXTBlock (111/0) over the union of that pSD and the SalBlock, which is what the kit's own rhigh cell draws. No other shape is changed, and a file that needs nothing is copied unchanged. The result is written beside OUT and renamed, so a failed run leaves OUT as it was. A missing, unreadable or cut input, or an output folder that cannot be written, exits with 1 and names the file.

Magic writes an rppd with the same layers as an rhigh, so a body without nSD is taken as an rhigh only in a cell whose name begins with `rhigh_`, the name that the kit's generator gives its cell. Keep the device cells when you write GDS, since a flattened rhigh cannot be recognised. An rhigh drawn with `guard 1` is refused, because its ring's pSD merges with the body's and an nSD copy would dope the ring n+. Magic also leaves EXTBlock off an rppd, and this step does not add it.

## Tests

tests/layout.test draws a 1 um box through the conversion helper inside Magic on both kits and reads it back, generates each device cell as the layout does and checks that none carries a tap ring of its own (a cell generated with `guard 1` is shown to carry one), and holds the strap widths of both kits to the hand figures in the table above. tests/kit.test refuses a copy of each kit file without a layout key or with a value that is not a number. tests/gds_fix.test draws its GDS cases at run time with tests/cases/gds_fix_cases.py and checks one rhigh, two rhigh in two cells, a GDS without rhigh, an unnamed resistor cell, a second run, a run in place, and a missing, a garbled and a cut input.

## Sign-off figures

Both layouts pass the kit's DRC deck (and on SKY130 Magic's full rules), LVS and extraction in `signoff run`, and every row of the specification at the ten corners of their configurations, on the netlist extracted with wire resistance. doc/crossings.md gives the worst of every row at those ten corners and the five corners of the crossing study, taken at commits 0af4c8c (SG13G2) and a3de687 (SKY130). Those runs came before the start-up clamp, and doc/crossings.md gives the clamp's fast-ramp rows at all fifteen corners separately. With the clamp the areas are 17,018 um2 on SKY130 and 29,278 um2 on SG13G2 (16,453 um2 and 26,050 um2 before). On SG13G2 the clamp's rows make the bias NMOS group taller, and the groups then stack differently.

The load sense adds one PMOS unit to the mirror group, inside its VIN ring, and the sense diode and the adaptive tail units to the amplifier group, where they are spread among the tail units either side of the pair. The SN net is labelled in the top cell with the other guessed nets. tests/layout.test draws the LDO on both kits with two sense units, three diodes and five adaptive units and finds each device in its group cell and one SN label in the GDS.

The start-up clamp is split among the groups whose nets it shares. Its pull-down (XMCD) and MOS capacitor units (XMCC) take rows of their own in the bias NMOS group, above the row of the bias mirror and start-up devices. On SG13G2 that row is as tall as XMS2, and a narrow device placed in its middle would lie more than 20 um from a tap (LU.b). The copy of the bias diode (XMCU) follows the start-up pull-up chain in the bias PMOS group, and the clamp units (XMC) follow the right dummy of the mirror group. CK runs on a trunk of its own and is labelled in the top cell. tests/layout.test draws the LDO on both kits with three clamp units and six capacitor units and finds each device in its group cell and one CK label in the GDS.
