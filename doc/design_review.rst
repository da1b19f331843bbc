Design review
=============

The plan of pamsize was tested by working concrete cases through it by hand
calculation and with single-device ngspice operating points on the kit models.
Each row of the table below is one case in which the plan failed. It gives the
severity, the fix (or the reason there is none), the test or run that must
cover it, and where it stands in this release. You can use the last column to
see which fixes are already in the benches and which wait for the sizing step,
the tables, the guard-ring check or the pump's layout.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 24 17 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status today
   * - 1
     - The width rule used the corner's 3.0 V supply, yet the dropout bench
       reads the pass device with its input near 2.05 V. The 808 um to 861 um
       it gave for SKY130 at ss_hot and sf_cold loses 240 mV to 294 mV at
       10 mA, beyond the 200 mV limit, so the clean design fails dropout and
       half_pass_width cannot turn a pass into a fail.
     - high
     - Iterate the width at the input of the dropout point,
       VIN_d = Vout - 0.1 V + VSD. Vgate_min is found with the pair's VSB at
       that same input, and the widest of the five corners is kept.
     - A unit test of the sizing step that fails if the corner supply is
       used. spec:dropout at five corners. The half_pass_width fault.
     - The sizing step solves the width at VIN_d with the gate floor of the
       amplifier at that corner, and keeps the widest corner (156 fingers of
       10 um by 0.5 um on SKY130, ss_hot binding). tests/ldo.test, ldo-1.6,
       shows that the width solved at the 3.0 V supply gives a dropout over
       200 mV. The CI run at a3196e3 gave at most 143.1 mV after extraction,
       at ss_hot.
       The half_pass_width fault is a [[fault]] of
       signoff/ldo_sky130.toml.
   * - 2
     - Near the dropout point the input is only about 2.05 V, but at sf_cold
       a 10/4 NMOS stacked on a 10/4 PMOS needs 2.21 V to carry 1 uA. The
       bias collapses, and dropout is then measured on an amplifier that no
       longer works.
     - medium
     - The sizing step checks that each bias and amplifier branch still
       operates with 1.9 V at the input, at every corner.
     - The sizing headroom test. spec:dropout at sf_cold.
     - The sizing step predicts the input that every bias and amplifier
       branch needs at each corner. On SKY130 the bias branch, a 5/4 um NMOS
       diode under a 5/4 um PMOS diode, needs 1.99 V to 2.30 V, over the
       1.9 V target at every corner. tests/ldo.test, ldo-2.2, holds it and is
       a listed miss in signoff/pending. The SG13G2 branches need 1.33 V to
       1.61 V (ldo-2.3). The dropout bench still holds the SKY130 output until
       its dropout point at every corner. On the extracted SG13G2 layout (CI
       run at d8882d1) dropout at 10 mA is 78.9 mV at sf_cold and 79.3 mV at
       sf_cold_rchigh, and 131.2 mV at worst (ss_hot).
   * - 3
     - The guard-ring check got its ring list from the same generator that it
       was checking. Deleting the pair's ring removed its entry too, so the
       remaining rings were all closed and the check passed, as it also did on
       an empty list.
     - high
     - Build the list from the extracted layout. Each MOS device must sit
       inside a contacted, closed ring of the correct tap type, and the count
       of rings must match the groups in the sizes file.
     - Guard-check tests for a missing ring, an open ring, an uncontacted
       ring, a ring of the wrong type, an empty layout and a short count. The
       deleted_guard_ring fault.
     - Not built yet. The check stands in signoff/pending as
       pamsize:layout:guard_check, and the deleted_guard_ring fault is pending
       too.
   * - 4
     - At 0.1 mA the margin is lowest at fs_hot rather than ff_cold. Because R
       falls with temperature, gm1 and UGF at 125 C are 1.13 to 1.28 times
       their tt values while the pass gm drops to 1.34 mS (2.51 mS at ff_cold
       for 1,500 um), so a Cc chosen at ff_cold leaves 41 to 45 degrees by
       scaling, or 52 degrees when the rough deck is rerun with 1.28 times the
       tt bias.
     - high
     - Apply the Cc rule at each of the five corners and require
       p2 >= UGF x tan 55 degrees. Cg is the table's cgg with overlap and an
       allowance for extraction, and the pole at the feedback node is
       predicted as well.
     - spec:phase_margin at five corners. The prediction check at five
       corners.
     - The sizing step holds the predicted margin of the whole loop, solved
       node by node with Cg from the table's cgg (overlap included) and a 10%
       extraction allowance, at 55 degrees or more at every corner at 0.1 mA.
       The p2 rule alone was dropped because it cannot see the zero (doc/sizing.md).
       The CI run at a3196e3 gave at least 55.6 degrees after extraction on
       the sized SKY130 layout, at fs_hot_rclow and 0.1 mA.
   * - 5
     - With a pass-stage gain of just 4.6 to 6.5 at 10 mA, the loop bandwidth
       sits 17% to 22% below the ideal Miller value, and the lowest corner
       becomes sf_cold (R 11% to 16% high) in place of ss_hot. On IHP the
       sf_cold figure is 1.03 MHz without extraction and 0.98 MHz once 0.2 pF
       of gate-drain overlap is counted.
     - high
     - Include the finite gain of the pass stage in the UGF prediction at
       every corner, with the pass Cgd counted as part of Cc. gm1 is sized so
       that the lowest corner still reaches 1.2 MHz.
     - spec:ugf at five corners. The prediction check.
     - The sizing rule uses the finite pass-stage gain and adds the pass
       Cgd to Cc, and the tail is sized for 1.2 MHz at the lowest of the five
       corners. The CI run at a3196e3 gave at least 1.55 MHz at 10 mA after
       extraction, at ss_hot. The prediction
       check holds the predicted UGF within 30% of ngspice at every corner
       (doc/sizing.md). SG13G2 is sized on the whole predicted loop with a
       7 um zero resistor. After extraction (CI run at d8882d1) it gives
       1.79 MHz at sf_cold, the corner this finding named, and 1.48 MHz at
       worst, at ss_cold_rchigh.
   * - 6
     - Only tt was used for the quiescent budget. At fs_hot the bias and tail
       currents rise to 1.7 to 2.0 times tt and the divider, with R 12% low,
       draws 5.1 uA. That makes 25 uA to 29 uA, and the change made for
       finding 4 would take the total over 30 uA.
     - medium
     - Predict the current at all five corners, and stop the sizing when the
       worst exceeds 27 uA. The pair is biased in weak inversion to get the
       most gm for its current. If UGF, phase margin and current conflict,
       the sizing step stops and names the conflict, and the design moves on
       to an adaptive tail bias.
     - spec:iq at five corners and three loads. A sizing test that the stop
       is reached.
     - The sizing step stops above 27 uA predicted at any of the five
       corners and names the conflict (tests/ldo.test, ldo-1.8). The sized
       SKY130 LDO is predicted at 21.0 uA at fs_hot, and the CI run at
       a3196e3 gave 12.0 uA to 27.5 uA after extraction, the most at
       fs_hot_rclow, a crossing that the sizing does not yet evaluate.
   * - 7
     - Because ngspice gives a source that delivers power a negative current,
       iq computed as I(VIN) less iload came out near -20,016 uA at 10 mA,
       and a maximum limit was then met only through the sign. Line
       regulation with a sign has the same flaw.
     - medium
     - Take iq as -I(VIN) less iload, in uA, and report line regulation
       unsigned.
     - A unit test of the op bench against a hand calculation on a resistor
       of known value. spec:iq.
     - Fixed in benches/op.sp (iq is -I(VIN) less the load current drawn) and
       benches/line.sp (absolute value). In tests/benches.test, bench-1.1 and
       bench-1.2 hold a 330 k stand-in to its hand figures of 10.0 uA and
       10.9 uA, and bench-4.1 covers line regulation.
   * - 8
     - With VIN at 0 V, the ideal current sink on VOUT in the start-up bench
       forced VOUT down to -47 V at 10 mA through a reverse-biased drain,
       which can spoil the whole run.
     - medium
     - Use a 2.0 V / iload resistor as the start-up load, and stop the
       dropout sweep at 1.8 V.
     - spec:startup at five corners and two loads.
     - benches/startup.sp loads VOUT with 2.0 V / iload. benches/dropout.sp
       ramps the input down to 1.8 V, and a missing crossing is a failed
       measure (bench-2.2 in tests/benches.test). The other benches load VOUT
       with a sink whose current is scaled down below 1.5 V to zero at 0 V,
       because an ideal sink let ngspice settle on false operating points
       with VOUT tens of volts below ground.
   * - 9
     - Without its start-up branch the beta multiplier did not start during
       an input ramp from 0 V to 3 V at tt, ss_hot, ff_cold or sf_cold, and no
       test in the plan would have noticed the branch going missing.
     - medium
     - Plant the no_startup fault when the bias is added. spec:startup must
       fail on it.
     - The no_startup fault.
     - The start-up branch is built. Three long PMOS devices in series pull
       up a node that turns on a kick device, and a device mirroring the bias
       releases it. The start-up bench brings VOUT to 2.0 V at every corner.
       A first version with a 1 um by 1 um pull-down oscillated at ss with
       high passives at -40 C. The pull-down was widened to 5 um, the kick
       device made 0.42 um by 2 um, and that crossing (ss_cold_rchigh) became
       a CI corner. The fault entry is not written yet.
   * - 10
     - Only VSB = 0 was in the tables. The pump's NMOS charge switches run
       with VSB close to VDD, where on-resistance is 1.3 to 1.6 times the
       tabulated value and the threshold rises to 1.31 V to 1.60 V, and the
       tail of the LDO pair is 0.3 V above ground, so these lookups were
       silently wrong.
     - medium
     - Tabulate VSB of 0, 0.4, 0.9, 1.4 and 2.0 V, give VSB to every lookup,
       and stop with an error for a point outside the table.
     - Unit tests that compare the tables with a direct operating point at
       0 V and 1.4 V of VSB.
     - The tables of both kits hold VSB of 0, 0.2, 0.4, 0.65, 0.9, 1.15,
       1.4, 1.7 and 2.0 V, every lookup takes VSB, and a point outside the
       table is an error (tests/table.test, table-1.5). table-4.1 and
       table-4.2 hold ID and gm to a direct operating point within 1% at
       VSB of 0, 0.4 and 1.4 V at every corner, and table-4.6 shows the NMOS
       threshold rising by more than 0.2 V at 1.4 V. The pair's lookups pass
       the tail voltage as VSB, and the pump's charge switch is looked up at
       VSB = VDD (lib/pamsize/pump.tcl).
   * - 11
     - At ss_hot, where a' = I/(2 f Cfly) is 0.3 V, only 10 mV to 20 mV of
       overdrive is left on the NMOS charge switch at the end of each half
       period. The flying capacitor is left 50 mV to 80 mV undercharged, and
       the droop grows to 0.46 V, over the 0.4 V limit.
     - medium
     - At every pump corner a' must not exceed VDD - Vth(VSB = VDD) - 0.1 V,
       which needs a Cfly of roughly 12.5 pF or larger.
     - spec:droop at three corners. The pump sizing test.
     - The sizing step holds the rule at the three pump corners and at the
       crossing ss_cold_rclow, where it binds: seven 30 x 30 um units give
       11.26 pF, a' = 0.222 V against 0.254 V. spec:droop is met on the
       schematic at every corner (0.240 V worst), and tests/pump.test,
       pump-3.1, shows that the rule taken at VSB = 0 gives three units,
       which the true rule rejects at ss_cold_rclow.
   * - 12
     - Holding Vout to 5% and ripple to 30% misses a doubled droop term,
       since 3.45 V and 3.30 V differ by just 4.3%. With 100 pF on the
       output, halving Cfly changes the ripple by only 8%.
     - medium
     - Hold the droop, taken as 2 VDD - VOUT at 50 uA, to 30%, and leave the
       ripple tolerance at 30%.
     - A prediction-check test that halves Cfly and must fail.
     - make check-predict holds the droop at 0 and 50 uA and the ripple at
       50 uA within 30% at the four pump corners. tests/pump.test feeds it a
       prediction from half the flying capacitance (pump-2.3) and a ripple
       doubled and halved (pump-2.4), and each fails. The ripple at no load is not predicted and
       stands in signoff/pending.
   * - 13
     - The rule on the order of phase margin against load was stricter than
       the 10-degree rule on the margins themselves. A correct design with 82
       and 87 degrees at 1 mA and 10 mA, predicted as 86 and 84, would fail,
       and fs_hot and sf_cold, where the loop binds, were not checked.
     - medium
     - Compare the order only for loads whose predicted margins are more than
       two tolerances apart, and check every one of the five corners.
     - Prediction-check tests of each order and of a close pair.
     - Built as described. tests/predict.test covers both orders of the
       margins, a close pair (86 and 84 predicted against 82 and 87) that
       passes, and figures doubled and halved. The check runs at all five
       corners for both kits in CI.
   * - 14
     - Three signoff runs of 35 min on 8 cores stretch to at least 52 min on
       2 cores, and the tests, tables, build, prediction and model checks
       then take CI over 60 min. Loading the SKY130 models for one operating
       point took 9.3 s on a loaded machine, and the SKY130 LDO configuration
       holds about 150 runs with its faults.
     - high
     - Keep a budget for each core count with 10 min in reserve, and after
       each landing copy the CPU time from the signoff logs into
       doc/ci_budget.md. swapped_tables runs at tt only, transients are kept
       short, and the SKY130 LDO run is started first.
     - doc/ci_budget.md, updated after each landing.
     - doc/ci_budget.md records the CI time of each landing.

Review of the layout scripts shared by both kits
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 24 17 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status today
   * - 15
     - The two kits' Magic start-up files set other input units, so a bare
       number is 0.01 um under SKY130's file and 1 um under SG13G2's.
     - medium
     - Every layout script sets internal units and converts the kit's microns
       through one helper.
     - A unit test on both kits that draws a 1 um box and reads it back.
     - Fixed. Both kits are drawn by the same scripts, which set internal
       units first and convert every length of the kit data through one
       helper that reads the loaded technology's scale. tests/layout.test
       draws a 1 um box through it inside Magic under each kit's start-up
       file and reads back 1.000 um by 1.000 um on both.
   * - 16
     - The kits' device generators have other defaults (SKY130's MOS draw
       their own ring unless told guard 0, SG13G2's cap_cmim turns into an RF
       capacitor with guard 1), so a script that relies on defaults breaks
       the ring count or hides the deleted_guard_ring fault.
     - medium
     - Each kit's data holds every generator parameter, guard 0 included.
     - A test that no generated device carries a ring of its own. The ring
       count on both kits. The deleted_guard_ring fault.
     - Fixed for the generators. Each kit's layout data holds the full
       parameter set of its MOS, resistor and capacitor generators, and
       tests/layout.test generates every device cell as the layout does and
       finds no tap layer in any of them on either kit (a cell generated with
       guard 1 does show one, so the test would see a ring). The ring count
       and the deleted_guard_ring fault wait for the own guard-ring check,
       which stands in signoff/pending.

Review of the sizing step
-------------------------

The sizing step, the prediction model, the bench changes and the finer
tables were given to one more reviewer with the brief, the plan and the
locked limits. The reviewer ran the schematic netlists of both kits with the
kit models at 90 corners each (five processes, three temperatures, two
supplies, three passive corners) and single devices at chosen bias points.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 24 17 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status today
   * - 17
     - The sizing holds the five locked corners only. On SG13G2, rhigh falls
       to 0.60 of nominal at 125 C with bcs passives, and the sized
       schematic draws 41.5 uA to 43.4 uA there (42.3 uA at fs_hot_rclow, a
       corner of signoff/ldo_ihp.toml) against the 30 uA limit.
     - high
     - Size at the configuration's crossings too, so that the tool stops on
       the conflict, and change the SG13G2 bias (a resistor with less spread,
       or the adaptive tail).
     - spec:iq at fs_hot_rclow. A sizing test in which a crossing over the
       stop ends the sizing.
     - Fixed. The sizing step evaluates the configuration's crossings as
       well as the locked corners. The SG13G2 reference devices were made
       20 um by 2 um with a 40 um resistor, which brings the spread of the
       bias current from 5.8 to 4.35 times, and the tool sizes 16 tail units
       and a 7 um zero resistor (doc/sizing.md). After extraction the
       SG13G2 LDO draws 26.6 uA at fs_hot_rclow and is signed off at its
       eight corners (CI run at d8882d1). The crossing study still finds two
       corners outside CI that miss the margin (finding 22).
   * - 18
     - The zero resistor was ranked at 0.1 mA only, and 2 um, the last length
       tried, was taken on both kits. On SG13G2 at fs_hot_rclow and 0.1 mA,
       4 um and 6 um give 53.4 and 58.7 degrees against 46.7. On SKY130, 4 um
       would have ranked first at 0.1 mA but leaves 46.9 degrees at ff_cold
       and 1 mA.
     - medium
     - Rank each length by its worst margin over every corner and all three
       loads. Longer lengths stay out, because the loop model predicted 96.6
       degrees at ff_cold and 1 mA with 6 um on SKY130, where the schematic
       gave 76.8.
     - The prediction check at all loads and corners.
     - Built. Each length of the kit's template is given its own tail and
       ranked by its worst margin over every corner and load. SKY130 takes
       2 um and SG13G2 7 um, which leaves 65.2 deg at fs_hot_rclow and 0.1 mA
       after extraction.
   * - 19
     - The op and loop benches disable gmin stepping. On SG13G2 at -40 C and
       3.0 V (ss and fs) ngspice then falls back to a transient operating
       point in which the load capacitor still carries current. At
       ss_cold_rchigh iq printed -34.8 uA, which meets the 30 uA maximum by
       sign alone, against 9.6 uA with gmin stepping.
     - high
     - The op and loop benches print no figure when the load capacitor
       carries more than 1 nA at the operating point, so the run fails
       loudly. The dropout bench powers up from 0 V and needs no operating
       point guess.
     - spec:iq and spec:phase_margin at ss_cold_rchigh on SG13G2, which now
       report no value.
     - Built. Every run of the CI corners of both kits gives its figures.
       The fixed guesses and the 5000 Newton steps that followed were
       replaced by guesses from the predicted operating point and Newton
       alone (finding 17 of the review of the operating-point change
       below), and the transient operating point is now switched off. The
       dropout bench no longer powers up from 0 V. It starts from the
       guessed operating point like the others.
   * - 20
     - The predicted headroom added the NMOS diode of one bias branch to the
       PMOS diode of the other, 0.920 V and 1.377 V at sf_cold on the
       schematic. A VIN ramp showed the bias at 96.8% of its 3.0 V value at
       1.8 V input.
     - low
     - Take each branch's own stack: the NMOS diode and the PMOS source, the
       PMOS diode, the 8-unit NMOS and the resistor, and the mirror side of
       the amplifier.
     - tests/ldo.test, ldo-2.2 to ldo-2.4.
     - Built. SKY130 needs 1.44 V to 1.69 V and SG13G2 1.36 V to 1.60 V. The
       figure is not yet compared with a ramp bench.
   * - 21
     - The quiescent current model leaves out the start-up branch, which
       draws 0.46 uA to 0.58 uA after start on SKY130, and ff at 125 C,
       3.6 V with low passives draws 27.99 uA on the schematic.
     - low
     - Add the start-up branch to the model, and size at the crossings.
     - spec:iq at the crossings.
     - The crossings are sized (finding 17). The start-up branch is still
       left out of the model, and the prediction check holds iq within 30%
       at every corner (it reads 3% to 10% low on both kits).
   * - 22
     - The SG13G2 crossing study (doc/crossings.md) runs cold with wcs
       passives at 3.6 V. There the 7 um zero resistor stands at 1.45 times
       nominal, and the loop gain stays within a few dB of unity above its
       zero, so the one crossing slides out to about 7 MHz (first read as a
       second crossing). The margin at 1 mA is 34.9 deg at ff_cold_rchigh and
       39.1 deg at sf_cold_highvin_rchigh after extraction, where the sizing
       model predicts 128 deg at a crossing near 1.7 MHz.
     - high
     - Find every unity crossing in the model, and choose a zero that
       tracks the pass device over temperature and passives.
     - The crossing study, then the corner in CI.
     - Fixed. The sizing step finds every crossing of the predicted loop,
       and both corners run in CI on SG13G2. There was one crossing, on a
       shelf, not two (finding 18 of the review below).

Review of the operating-point, loop and power-up change
-------------------------------------------------------

The plan was changed after the SG13G2 LDO and the pump were run at cases
outside their sign-off. The findings below are those of the design review of
that change, under its numbers (17 to 25). This release builds 17, 18, 19,
21, 22, 23, 24 and 25, and the junction geometry of 20. The rest stays open in
signoff/pending or in the issues that follow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 24 17 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status today
   * - 17
     - The benches typed fixed node guesses and allowed 5,000 Newton steps.
       33 of the 142 SG13G2 sign-off runs, every one at tt, failed them and
       were found by source stepping, which cost about a third of a 63 min
       23 s CI run on two cores.
     - high
     - Guesses from the predicted operating point, itl1 at most 100, no
       gmin or source stepping and no transient operating point, so that a
       run Newton cannot solve fails.
     - The Newton check (`make check-newton`, tests/newton.test) on every
       run of both LDO sign-offs, the pump's and the prediction check. CI on
       two cores measured (doc/ci_budget.md).
     - Built. On the extracted SG13G2 layout at tt, four typed guesses were
       0.3 V to 0.5 V off and the start-up chain below its first node had
       none, so Newton ended in NaN (doc/sizing.md). With the fitted guesses
       every operating point of both LDO sign-offs converged in at most
       10 iterations.
   * - 18
     - The sizing step judged the loop at one crossing and three loads. The
       SG13G2 loop gain lay within a few dB of unity from 1 MHz to 10 MHz,
       so the crossing slid to 7.3 MHz with 29.5 deg at ff_cold_rchigh and
       1 mA on the schematic, and the supply-to-output gain reached +9.5 dB
       near 16 MHz.
     - high
     - The predicted loop from 10 Hz to 100 MHz at five loads, every
       crossing, 55 deg predicted, 45 deg with the gain scaled by 1.4 and
       0.7, and -4 dB an octave above the first crossing. Two more SG13G2
       corners in CI.
     - tests/crossings.test (one crossing, a shelf, three crossings in both
       orders, no crossing, garbled and cut sweeps, the one-pole octave),
       tests/benches.test (two-crossing stand-ins through the loop bench in
       both orders), tests/ldo.test 4.1 to 4.6, the rows phase_margin_mid,
       supply_gain and release_overshoot, the prediction check at five loads
       with the octave figure, and the crossing study (doc/crossings.md).
     - Built. After extraction at fifteen corners and five loads the SG13G2
       LDO crosses unity once at every point, with at least 51.9 deg and
       at most -5.04 dB an octave above the crossing (commit 0af4c8c).
       Predicted and simulated least margins agree within 3.7 deg on the
       schematic at every CI corner and load. The supply-to-output gain
       still peaks at +5.3 dB (stretch row).
   * - 19
     - A 0.1 us input ramp took the SG13G2 output to 3.08 V at fs_hot_rclow
       and 0.1 mA, because the pass gate lags the input while the bias is
       dead. No bench ramped faster than 10 us.
     - high
     - A start-up clamp on the pass gate, sized by the sizing step, and a
       binding row of the project's own: startup_peak at most 2.2 V at every
       corner and both loads.
     - The rows startup_peak and startup_fast (the start-up deck's second
       transient, 0.1 us ramp) at every CI corner of both kits,
       tests/benches.test 7.1 to 7.7 (a peak just under and just over
       2.2 V, an early and a late peak in both orders, a run that cannot
       make the figure), tests/ldo.test 5.1 to 5.11 (the clamp sizing at and
       just past each of its limits, against hand calculations), and the
       fifteen-corner fast-ramp table (doc/crossings.md).
     - Built on both kits. Without the clamp the schematic reached 2.89 V
       (SG13G2) at fs_hot_rclow. With it, the highest fast-ramp peak after
       extraction at all fifteen corners is 2.023 V on SG13G2 and is given
       for SKY130 in doc/crossings.md. With the start-up branch taken out
       of the netlist, the start-up rows still fail (doc/sizing.md).
   * - 20
     - The netlist gave no drain or source areas, so no schematic run carried
       a junction. With the smallest legal diffusions, the source-to-well
       junctions of the pump's transfer PMOS devices were forward biased by up
       to 1.12 V for 25 ns to 40 ns at start-up (ff_cold).
     - high
     - AD, AS, PD and PS for every MOS, a well switch for each transfer
       device, and a row holding every pump junction under 0.3 V of forward
       bias during start-up.
     - tests/netlist.test 5.1 to 5.8 (one unit of each kit and a
       multi-finger device against hand calculations, every MOS line of both
       blocks, a kit without the diffusion length refused), LVS of both LDOs.
     - Junction geometry built: every MOS of both blocks on both kits carries
       its areas and perimeters from the kit's diffusion lengths
       (doc/layout.md), and both LDO sign-offs pass with it. The well switch
       is built in a different form from the fix: both transfer switches
       share one well, which two cross-connected PMOS hold at the higher top
       plate, because a well for each device switched to the higher of its
       plate and VOUT gave 0.69 V to 0.80 V. The row forward_bias is missed:
       0.390 V to 0.493 V on the start-up bench at the four pump corners,
       from 1.13 V with the wells at VOUT. The three attempts, the cause (the
       clock chains resolve at about 1.1 V of supply, when no well switch has
       the gate drive to follow the top plate, and while VOUT builds up the
       rising plate leads the falling one at one clock edge) and the next
       design are in
       doc/pump.md (Start-up), and the row stands in signoff/pending. The
       prediction check holds every pump figure with the well switches
       (tests/pump.test 12.1 to 12.5 for their sizing, tests/benches.test
       8.1 to 8.7 for the bench's measure).
   * - 21
     - Past its range (ss_cold_rclow at 75 uA or 100 uA) the pump's droop
       model predicted 9 V, and nothing refused it.
     - medium
     - The prediction refuses a load, clock or corner where a' reaches
       VDD - Vth(VSB = VDD).
     - tests/pump.test 8.1 to 8.4 (a load just inside and just past the
       edge, 100 uA at ss_cold_rclow, the row written as not solved, a 5 MHz
       clock refused by name).
     - Built. The refusal names the corner, the load and the clock. Just
       inside the edge the model still over-predicts the droop (0.635 V
       against 0.384 V in ngspice at 75 uA at ss_cold_rclow, doc/pump.md).
   * - 22
     - The SG13G2 unity-gain frequency at ss_cold_rchigh came from the zero
       of its 7 um Rz. Without that lift, a fixed tail that restores 1.2 MHz
       draws about 32 uA at fs_hot_rclow, over the 27 uA stop.
     - high
     - A tail part proportional to the load, from a sense PMOS beside the
       pass device, counted in the stop at every load. A MOS nulling
       resistor is the second design.
     - tests/ldo.test 1.14 (the sense return against its hand value),
       1.15 (the quiescent current of each part), 3.5 to 3.7 and 4.3 to 4.5,
       tests/guess.test 5.x (the sense diode against the schematic),
       tests/layout.test 1.3 and 2.3 (the sense devices in the layout), and
       spec:iq and spec:ugf at every CI corner.
     - Built on both kits. SG13G2 sizes without a conflict to 6 fixed and 1
       adaptive tail units with a 3 um Rz, 1.39 MHz at ss_hot and 21.7 uA at
       most after extraction. The nulling resistor was not needed. The load
       steps are slower than before (undershoot 12.4% and release overshoot
       14.9% at ss_hot, stretch rows), which doc/sizing.md explains.
   * - 23
     - Guesses from the predicted operating point could not reach many runs.
       A deck cannot tell the locked corners apart, the start-up nodes were
       not predicted, and under a layout fault only nets labelled in the top
       cell can be reached, while the layout labelled only its ports.
     - high
     - Guesses as expressions of supply, temperature and load, the start-up
       nodes predicted and held near a rail, every guessed net labelled in
       the top cell, and an operating-point test on the schematic and the
       extracted netlist.
     - build/KIT/ldo_guess.spice with the error of each fit,
       tests/guess.test (the fit, the include in ngspice, the start-up
       prediction against the schematic on both kits), the labels in
       lib/pamsize/layout/floorplan.tcl, and the Newton check.
     - Built. Each guess is fitted over every sizing corner and five loads,
       and the bench moves it to its own temperature by alterparam. The pass
       gate is guessed low and the sense diode high, where Newton was seen
       to fail from the other side. The sizing step lengthens the start-up
       chain until the start-up node stands at 0.1 V or less at every
       corner (0.048 V at most on SG13G2 with 8 units). The clamp's control
       node CK is predicted at VIN less its drop, guessed and labelled in the
       top cell.
   * - 24
     - The repairs add about 100 runs, and CI on two cores would come to
       about 69 min.
     - high
     - New figures from runs that exist, the prediction check's loads in one
       ngspice process, short benches, and a measured two-core run with
       every landing that adds simulations.
     - doc/ci_budget.md, recorded from a clean clone on two cores.
     - Built for the benches of this release. The dropout ramp starts at
       the operating point and lasts 40 us instead of a power-up and a
       100 us ramp, the step transient is 12 us instead of 30 us, and the
       prediction check solves the three loads of a corner in one ngspice
       run. Each bench change was compared at one corner before and after
       (doc/ci_budget.md). The line and start-up benches keep their
       transients, because the faster forms tried failed
       (doc/ci_budget.md). The fast ramp is the start-up deck's second
       transient and the 100 ns step the step deck's, so the models load
       once for each pair.
   * - 25
     - The clamp had no place in the quiescent budget or the headroom check.
       A sensing leg of one bias branch would add 1.5 uA to 2 uA at
       fs_hot_rclow, and a detector needing more headroom than the bias would
       re-engage in the dropout sweep.
     - medium
     - A clamp controlled from a node near a rail, drawing no static current
       once released or counted in the stop, and in the 1.9 V headroom check.
     - spec:iq at three loads, spec:dropout, tests/ldo.test 1.15 (the
       quiescent sum with the start-up branch and the clamp's pull-down) and
       5.6 and 5.7 (the clamp and the start-up node at 1.9 V).
     - Built. The clamp's control node CK sits at VIN once the bias runs,
       charged by a copy of the bias current with its pull-down off, so the
       clamp draws only leakage (pA). The start-up branch, 0.13 uA to
       0.78 uA, is now counted in the predicted quiescent current. The
       sizing step holds the start-up node under 0.1 V and CK within 50 mV
       of VIN at 1.9 V at every corner. The quiescent current after
       extraction is 21.8 uA at most on SG13G2.
   * - 28
     - A boost device that must act within a 200 mV dip cannot be off at
       rest: a 200/0.5 SKY130 NMOS still carries 1.25 uA at 125 C with its
       gate 150 mV under its 10 uA point, so two such paths would add 2.5 uA
       to 5 uA at fs_hot and pass the 27 uA stop. A path that senses VOUT
       directly also lies outside the loop bench's break, which would then
       not see what the path changes.
     - high
     - Bias each path from an existing bias branch, count its rest current
       in the stop and its rest gm and capacitance in the loop model at
       every corner, and sense SENSE or inject Cb dV/dt into a node that
       already carries bias current.
     - spec:iq at three loads, the loop rows at five loads and the crossing
       study, once the boost is built.
     - Not built. The boost waits for its own design. The line deck now
       steps the input with 1 us edges (stretch rows line_step_rise and
       line_step_fall), which shows the same slew limit as the load step:
       at 0.1 mA the schematic output falls 178 mV at ss_cold_rchigh on
       SKY130 and 245 mV at sf_cold_rchigh on SG13G2 (doc/sizing.md). A
       coupling capacitor that injects current at a bias node carries only
       Cb dV/dt, 0.4 uA for 2 pF and a 200 mV fall in 1 us, against a tail
       of about 10 uA, so with 1 us edges a path must move a gate rather than
       a current.
   * - 29
     - A 0.1 us return from a dip below 3.0 V, with the reference running,
       leaves the clamp off: the output follows the input.
     - medium
     - None: the dip is below the specified input.
     - None.
     - Not handled. The README says so.

Second review
-------------

A second review of the plan raised two cases.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Status today
   * - The pump stops pumping at ss, -40 C and 1.62 V.
     - Handled. ss at -40 C and 1.62 V with low capacitors (ss_cold_rclow)
       is a corner of signoff/pump_sky130.toml and of the sizing, where the
       charge-switch rule binds. The pump meets droop (0.240 V) and ripple
       (13.9 mV) there on the schematic.
   * - The spread of the resistors eats the LDO margins at crossings that the
       five corners leave out.
     - Handled on SKY130. The configuration adds fs at 125 C and 3.6 V with
       low passives (fs_hot_rclow), and sf and ss at -40 C and 3.0 V with
       high passives (sf_cold_rchigh, ss_cold_rchigh), so signoff holds every
       row of the sized LDO at these corners too. The figures are those given
       under findings 4 to 6. Seven more crossings were run outside CI on the
       sized LDO at a3196e3 and every row was met there (doc/crossings.md).
       The sizing step now evaluates the configuration's crossings on both
       kits (finding 17). SG13G2 holds every row at five crossings in CI,
       and both kits meet every row at all fifteen corners of the crossing
       study (doc/crossings.md). SKY130 runs the same two cold 3.6 V
       crossings in CI.
