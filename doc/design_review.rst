Design review
=============

The plan was reviewed before any circuit existed by working concrete cases through it at the worst corner. Each finding below names the testbench or run that shows its fix. Unless a row says otherwise, the figures are from CI's `signoff run signoff/wilstack.toml` of 2026-12-23 (a clean clone of commit 894633b) over the five corners, with the output stack and the input pair on their extracted netlists and the other three leaves on their schematics. Where a run does not exist yet, the finding says so and its part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R1
     - At vdd 1.98 V a trim pfet, range switch or pin inverter driven rail to rail sees 1.98 V across its gate.
     - serious
     - Each pin reaches its switch through a res_high_po divider that keeps the gate 0.25 V inside the rails; the range switch sits in its own p-well at one pair source.
     - stress_sine, stress_prbs and stress_over at trim codes 000 and 111, range toggled in stress_over. Met at every corner: at most 1.645 V in stress_sine and stress_prbs and 1.750 V in stress_over (ss_cold, an input device), once the floor gate was decoupled and the followers got source floors (T3).
   * - R2
     - Low range overdriven at 1.98 V: the starved sink pulls the off side's source to 0.07 V and the input device sees 1.9 V drain to source.
     - serious
     - A source floor holds each pair source 0.3 V above vss once vdd passes 1.8 V.
     - stress_over, low range. The floor first drew from vdd and let the off side's drain reach vdd (1.84 V). It now draws from the pair drain, is 120 µm wide and has its gate decoupled. The worst device over the five corners reads 1.673 to 1.750 V, the input devices at most 1.750 V (ss_cold).
   * - R3
     - ff_hot with fixed bleeder currents: R_L low after trim leaves the bleeder 0.08 V, so P1dB and HD3 miss.
     - serious
     - A common-mode loop servos the bleeders so the pair outputs sit 0.42 V below vdd. Its phase margin is a row.
     - p1db, hd3 and stability at all five corners: P1dB at least 1.24 Vpp, HD3 at most -40.3 dBc, phase margin at least 70°.
   * - R4
     - ss_cold at 1.62 V, low range at full scale, with the input common mode at 1.2 or 1.4 V.
     - serious
     - Input common mode 1.30 V ± 0.03 V, pair at 10 to 25 µA/µm, bodies at their sources.
     - `make crossings` at ss_cold with the input common mode at 1.27 and 1.33 V (design note on crossings): every row holds, and the low range's full scale compresses by at most 0.15 dB.
   * - R5
     - Cascoded sinks and a replica fed from the core rail leave triode at ss_cold.
     - serious
     - Single-device sinks, cascodes only on the reference side, replica fed from vddo through res_high_po.
     - p1db at ss_cold (1.36 Vpp) and the bias block testbench.
   * - R6
     - ff_hot after a 27 °C trim reads below 8.0 dB in the high range.
     - serious
     - Gain budgeted with gm/Id per corner, output stage gain 1.5, eight trim codes in steps of at most 0.3 dB.
     - ac at every corner with the code found at test: ss_hot reads 8.68 dB and ff_hot 8.80 dB in the high range, against the 8.0 dB limit. The trim table at 27 °C is monotonic at ss, tt and ff, with steps of 0.24 to 0.30 dB in the high range and up to 0.31 dB in the low range (`make crossings`).
   * - R7
     - Leg off at 3.45 V: the upper device's own Cgd lifts its gate, mid rises to 2.15 V.
     - serious
     - About 1 pF of cap_mim_m3_1 from each upper gate to vss with a small cap from the output.
     - stress_over at all five corners, on the extracted stack, where the stack's worst is 1.737 V (a lower device at ff_hot). stress_sine does not show this fix, because a 1.2 Vpp sine never turns a leg off (M1).
   * - R8
     - ss_hot after extraction: the pair output pole falls to 0.86 GHz with a wide bleeder.
     - serious
     - Single bleeder near 8 µA/µm, node budget 0.25 pF.
     - ac at ss_hot, extracted: 707.8 MHz in the high range at trim code 7, the highest, which the trim search picks at ss once both blocks are drawn. The drain nodes carry about 140 fF of wiring each (design note on the input pair layout).
   * - R9
     - vddo up with vdd or iref absent: mid settles near 1.9 V against a lower device at 0 V.
     - serious
     - A lower-gate keeper from vddo held the lower gates near 1.0 V while the bias tree was off. It was removed when R_b grew to 300 kohm (U1), and the replica's p-well bleed now holds vlg, and through R_b the lower gates, near 1.3 V.
     - sequencing_vddo at all five corners, at most 1.657 V (ss_cold, vdd ramped after vddo) in CI's run of commit 82db06d, once the follower sources, the replica's p-well and the stack's tail have bleeds to vss (design note on power sequencing).
   * - R10
     - Low range 6 dB past compression needs about ±1.0 V a side, beyond a bench clipped at the rails.
     - serious
     - The overdrive bench drives the 50 Ω sources as far as the level needs and prints the level beside the compression point.
     - stress_over prints p1db_in_range0 and applied_range0 (1.55 and 3.11 Vpp differential at tt).
   * - R11
     - ss_cold at 1.98 V, high range overdriven: the follower sees 1.8 to 1.9 V drain to source.
     - serious
     - About 100 Ω of res_high_po in each follower drain, bypassed with cap_mim_m3_1.
     - stress_over, high range. The toggle from the low range's overdrive turned a follower off, and it reached 1.837 V at ss_cold. Each follower now has a source floor from its drain feed, and the followers stay under the 1.750 V worst of stress_over.
   * - R12
     - A 1 MHz coupling corner droops 3.5% over seven equal PRBS7 bits.
     - minor
     - Coupling corner at or below 0.5 MHz.
     - function at every corner and eye at tt: 0 bit errors in both ranges, eye height 96.6%. The follower block testbench measures the corner at 0.37 MHz at tt and 0.47 MHz at ff_cold (an earlier run on the schematic).
   * - R13
     - vddo absent and a fast vdd ramp kick the lower gates to 2.1 to 2.7 V.
     - minor
     - A minimum vdd ramp time of 10 µs, which the sequencing bench uses.
     - sequencing at all five corners. The 10 µs vdd ramp peaks at 1.62 V, and with iref absent the bias tree's default bias holds the worst device at 1.675 V.
   * - R14
     - Body effect on the degeneration lowers the stack gain to 1.54.
     - minor
     - Folded into R6.
     - ac at tt, 9.57 dB in the high range at code 4.

Second review
-------------

A second reading of the plan raised two cases in the low range at full scale. Both were run on the whole driver with the fullscale_low testbench (1.2 Vpp at 100 MHz), and neither held for the design as built. Both stay as rows of the project's configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - Id
     - Failing case
     - Severity
     - Result
     - Shown by
   * - S1
     - ff_hot at vdd 1.62 V: the pair source follows the input up and the drain leaves the pair no Vds, so it enters triode and the output compresses before full scale.
     - serious
     - Did not hold. The pair keeps 0.24 V of Vds at its trough and the output compresses 0.59 dB at full scale.
     - fullscale_low_fast, ff_hot at vdd 1.62 V
   * - S2
     - ss_cold at vdd 1.98 V: the source floor stops the pair source in its linear trough and turns the leg off.
     - serious
     - Did not hold. The pair source falls to 0.21 V, where the floor only begins to conduct, and the output compresses 0.24 dB at full scale. A stronger floor that would hold the source higher in overdrive would reach this trough.
     - fullscale_low_slow, ss_cold at vdd 1.98 V

Review of the first circuit
---------------------------

The first landed circuit was reviewed by reading its netlists and testbenches and by running it over the five corners, over temperature, supplies, trim code and input common mode, and stage by stage. The design note on gain accuracy gives the split behind T1 and T2.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - T1
     - ff_cold against ss_hot at one trim code: 11.61 against 8.58 dB in the high range, a 3.03 dB spread, and 2.04 against -0.22 dB in the low range. The processes agreed at 27 °C, so a trim at test could not help.
     - serious
     - Range switch widened to 400 µm, input devices lengthened to 0.18 µm, R_S, R_L and the trim branches rescaled, and the code found at test as test would find it (T1 and R6 together).
     - ac at every corner with the code found at test: the high range spreads from 8.68 dB (ss_hot) to 10.74 dB (ff_cold), 2.07 dB, and the low range from -0.80 to 0.90 dB, 1.70 dB, against 3.09 and 1.97 dB for the first circuit (the first circuit's figures, like every ac figure before the supply fix of M6, are at 1.8 V and 3.3 V). At one code (011) the spread is still about 2.6 and 2.0 dB, over the 1.9 dB aim, because the stack follows the poly (design note on gain accuracy). The 400 µm switch made the low range peak by up to 5.2 dB, and a 160 µm switch on a floating body holds it to 1.6 dB.
   * - T2
     - vdd 1.62 to 1.98 V moved the high range by +1.01 dB at tt, and the input common mode 1.27 to 1.33 V by -0.48 dB at ss_cold, through the range switch's on-resistance.
     - serious
     - The 400 µm switch holds its on-resistance to 3 to 15 Ω against the 336 Ω branch.
     - `make crossings` at ss_cold, 1.27 and 1.33 V: 9.99 and 9.87 dB in the high range (1.9 dB/V), 0.41 and 0.19 dB in the low range (3.7 dB/V, over the 2 dB/V aim, 0.11 dB over the ±0.03 V tolerance).
   * - T3
     - stress_over at ss_cold, vdd 1.98 V: a follower reached 1.837 V just after the range toggled under overdrive.
     - serious
     - The source floor's gate is decoupled to vss with 0.97 pF of cap_mim_m3_1, so the floor devices' own Cgd no longer pulls it down in overdrive and the input devices keep their drains off the rail.
     - stress_over at every corner: 1.673 to 1.750 V. The floor cap alone left 1.833 V on the extracted driver, and each follower got a source floor (design note on the input pair under overdrive).
   * - T4
     - iref absent put 1.98 V across idle sinks, and the vddo ramp with vdd absent stopped on 'timestep too small' with no figure.
     - serious
     - A default bias in the bias tree that steps aside when iref arrives, bleeds on the follower sources and the replica's p-well, and a bleed on the output stack's tail for vdd ramped after vddo.
     - sequencing at every corner, 1.661 to 1.675 V; sequencing_vddo at every corner, 1.615 to 1.756 V, now with a second case that ramps vdd after vddo.
   * - T5
     - P1dB at ss_hot was 1.29 Vpp on the schematic.
     - minor
     - Kept in view while resizing.
     - p1db at every corner, extracted, at the code found at test: 1.238 Vpp at ss_hot and 1.326 Vpp at ff_hot, against 1.2 Vpp.
   * - T6
     - The README called the stack's gain a resistor ratio, while 2/gm is about 30% of it.
     - minor
     - The README now gives the gain as 100 Ω over (1 + η)R_D + 2/gm.
     - the README's description of the driver
   * - T7
     - scripts/spice_run assembled models and corners beside `signoff sim`.
     - minor
     - Block testbenches and crossings run through `signoff sim` on configurations under crossings/, and the runner is gone.
     - `make crossings` (design note on crossings): every block and row holds at the four crossings.

Review of the revised plan
--------------------------

The first revision of the gain-accuracy plan asked for a stack gain near 1.0, R_D/2 of 40 Ω, lower devices near 1000 µm and a 10 mA pair. A review of it found the cases below, and the plan now states the measured split and these bounds instead of sizes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - Id
     - Failing case
     - Severity
     - Fix in the plan
     - Shown by
   * - P1
     - ss_cold, 1.62 V, 1.2 Vpp with a stack gain of 1.05: the bleeder and the follower sink keep under 0.1 V.
     - serious
     - Stack gain at least 1.37.
     - The stack was kept (360 µm lower devices, R_D/2 of 19.7 Ω). `make crossings` reads a stack gain of 1.37 to 1.50 at the four crossings.
   * - P2
     - vddo 3.0 V with R_D/2 of 40 Ω leaves 0.02 V across a lower device.
     - serious
     - R_D/2 at about 32 Ω or less.
     - R_D/2 is 19.7 Ω (eight 5.73 x 1.5 µm strips a leg), unchanged.
   * - P3
     - Overdrive at ss_cold with R_D/2 of 40 Ω puts 1.78 to 1.83 V gate to body on a lower device.
     - serious
     - Same bound on R_D/2.
     - stress_over at ss_cold read 1.658 V gate to body on a lower device after the toggle, over the plan's 1.65 V line for splitting the lower p-well, and 1.79 V with iref at 110 µA once the tail grew (U3). The lower p-well is now split, each device's body at its own source, and the lower devices read 1.145 V gate to body at most (CI's run of commit 82db06d).
   * - P4
     - The stated gm shares were out of reach at the stated sizes, and gm explained about half of the drift.
     - serious
     - Measure the drift stage by stage before resizing.
     - benches/gain_split.sp and the design note on gain accuracy, which names the range switch and the input devices' drain conductance as the largest pair terms.
   * - P5
     - Follower and mid-node poles were left out of the bandwidth estimate.
     - serious
     - Every pole budgeted at ss_hot with the highest trim code.
     - ac at ss_hot, extracted, at code 7: 707.8 MHz in the high range, which is the highest code and the bound the plan sets.
   * - P6
     - A 3% rule on shunting conductances is out of reach with single devices.
     - minor
     - Rule dropped, shunts measured and counted in the spread.
     - The operating-point table of the design note on gain accuracy (sinks, bleeders and floor beside R_L and R_S).
   * - P7
     - The 0.3 V source floor would conduct on every cycle at ff_cold in the low range.
     - minor
     - Covered by the fullscale_low rows.
     - fullscale_low_fast and fullscale_low_slow at their corners: 0.48 and 0.08 dB of compression, against 1 dB.

Review of the model, the faults and the stress scan
---------------------------------------------------

The model, the planted faults and the finished stress scan were reviewed by running each against the transistors and against deliberate slips in scratch copies of the project.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Shown by
   * - M1
     - The upper gates' caps to vss (xcgp, xcgn) left out: stress_sine still reads at most 1.53 V on the stack on the schematic (ss_cold), and with all four coupling caps left out 1.67 V, so that testbench cannot catch a missing cap.
     - serious
     - None needed in the circuit. stress_over turns a leg off, and with xcgp and xcgn left out it reads 2.106 V drain to source on a lower device at ss_cold. The planted stack fault is aimed at stress_sine with a slip that it does see (the divider lengths swapped).
     - `signoff sim` of stress_sine at tt and ss_cold and of stress_over at ss_cold, on the schematic, on copies without those caps, 2026-12-23.
   * - M2
     - The low range peaks by about 2 dB near 1 GHz through a zero, which two poles cannot follow. A pair fitted to the shape alone read 3771 MHz against the transistors' 3368 MHz at tt (12%).
     - serious
     - The pole pair was held to the transistors' -3 dB point and Q fitted to the shape. That fit made the model rows unable to fail (U6), and the model now fits each block with a pole pair and a zero, which follows the zero in the pair's own response.
     - the model bench at every corner: bw_err_low_pct and bw_err_high_pct, with shape_err_low_db and shape_err_high_db beside them.
   * - M3
     - The high range falls more slowly than any pole pair between 2 and 5 GHz, and the fit ran to Q near zero, a second pole near THz.
     - minor
     - Q has a floor of 0.2, which keeps the second pole about 23 times above the first.
     - the model bench: q_high reads 0.20 at tt.
   * - M4
     - The model's tanh reaches 1 dB of compression at 1.41 Vpp out in the high range at tt, against 1.52 Vpp on the transistors (7 to 11% low over the five corners).
     - minor
     - The tanh was replaced by a limiter with a fitted sharpness on the pair and on the stack (U6), which reaches 1 dB of compression 4 to 6% above the transistors over the five corners.
     - p1db_high_vpp of the model bench against the p1db row.
   * - M5
     - The drawn blocks' devices appear in the stress table under extracted names, one row a finger, with drain and source swapped on alternate fingers.
     - minor
     - The datasheet's stress plot groups the stack's devices by the nets on their drain and source (upper, lower, tail sink) and the other blocks by instance.
     - scripts/datasheet_plots.py on CI's stress runs.
   * - M6
     - The ac testbench measured ss and ff at 1.8 V and 3.3 V, because each reset evaluated the trim search's `.csparam` copies of the corner's supplies again. The high range read 9.25 dB at ss_hot where the corner's 1.62 V and 3.0 V give 8.68 dB.
     - serious
     - The search keeps the corner's supplies in control variables, and stops the run unless an operating point shows them back.
     - the model bench's transient against its AC run at ss and ff (0.55 to 0.58 dB apart), then ac at the four corners (design note on testbench faults). CI's five-corner table has the corrected figures.
   * - M7
     - p1db, hd3, power, function, eye and fullscale_low ran at code 011, not at the code that test picks for the corner.
     - serious
     - Each includes the trim search and runs at the test code. The stability testbench stays at 011, since its loop is broken.
     - p1db at ss_hot, 1.238 Vpp at code 111 against 1.289 Vpp at 011; every row holds at the four corners.

Review of the whole driver
--------------------------

The driver with every row of the specification built was reviewed by reading its cells, testbenches, scan and model fit and by running cases that CI never uses. Every configuration then ended SIGNOFF PASS, and the findings below are what that verdict did not show. Unless a row says otherwise, the figures are from CI's run of commit 82db06d on 2026-12-23 (a clean clone, an empty HOME, every configuration SIGNOFF PASS).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - U1
     - ss_hot, high range, code 7, both blocks extracted: against the flat band the bandwidth was 671 MHz, under 700 MHz, because a shelf 0.22 dB above the 100 MHz gain sat near 5.6 MHz. At ff_cold the highest gain was 11.01 dB.
     - serious
     - The ac testbench takes each -3 dB point against the highest gain from 1 MHz up. The shelf came from the upper gate's divider, which held the gate still below about 20 MHz, and from the 0.3 to 0.45 MHz coupling corner, not from the range switch's body. Each upper gate now has a resistor from its own output that gives the capacitive share at DC, and R_b is 300 kohm. A 0.7 pF zero cap across the high range's own branch, 85 fF across the pair outputs for the low range, the follower's 30 fF gate route and honest wire loads on the other schematic leaves set the pole budget (design notes on the flat band and the pole budget).
     - ac at every corner: bw_high 1339 to 2066 MHz, bw_low 2211 to 3109 MHz, flat within 0.059 dB from 1 to 100 MHz, peaking at most 0.03 dB high and 0.49 dB low, highest gain at ff_cold 10.41 dB (rows flat_low, flat_high, peak_low, peak_high, gain_high_max). The 1 GHz stretch rows hold at every corner.
   * - U2
     - P1dB at ss_hot was 1.238 Vpp, and mismatch never ran there.
     - serious
     - The lock runs p1db's eight mismatch samples at ss_hot. The tail is 13% larger (27.2 mA), and each lower device's body sits at its own source, which raised the stack's gain and took swing off the input pair, which now sets the compression at ss_hot.
     - p1db 1.36 Vpp at ss_hot, p1db_mismatch 1.326 to 1.367 Vpp over the eight samples at ss_hot.
   * - U3
     - iref at 80 µA gave 1.083 Vpp at tt, and 120 µA ran the test trim at ff_cold to code 0. No iref range was stated.
     - serious
     - The datasheet states 90 to 110 µA. The project's rows hold p1db at 90 µA, the gain and the trim code at both ends, and stress_over at 110 µA.
     - p1db_iref_low 1.347 Vpp at ss_hot and 1.566 Vpp at tt, gain_high_iref 8.462 to 10.62 dB, trim_spare_iref codes 4 to 11, stress_over_iref_high 1.795 V at ss_cold (an input device after the range toggle, 5 mV under the limit; the lower devices' gate to body fell from 1.79 to 1.15 V with their bodies at their sources).
   * - U4
     - An open range pin sat at vdd/2, between the ranges, and an open trim pin turned its switch on.
     - serious
     - range has a series resistor and a pull-down, so open reads the low range. trim2 to trim0 are pulled up and trim3 is pulled down with a clamp follower that keeps its gate 0.3 V above vss at 1.98 V, so open reads code 0111 (design note on open pins).
     - open_pins_gain -1.17 to 1.37 dB over the five corners, open_pins_mos 1.655 V at ss_cold.
   * - U5
     - The junction rows divide by the vddo peak, so the stack's deep n-well diode reads 1.000 everywhere and a core p-well driven past vdd would pass.
     - serious
     - The scan judges each junction against the rail of its own well: a pfet's n-well on its rail, an isolated p-well on its deep n-well's rail, and a substrate device on its domain's rail (vddo for the output stack and the replica, vdd for the rest). The diodes from the substrate to a deep n-well, tied rail to rail, are reported and not counted. The new rule found the trim3 clamp's drain, pulled up to vdd through 40 kohm, coupled 0.2 mV past vdd in the overdrive (1.0001 at tt, ss_cold and ss_hot), and a 400 kohm bleed now holds that drain 0.18 V under vdd.
     - The scan's tests on both rails, among them a core p-well 2.5 V over a 1.8 V vdd that reads 1.389. The junction rows in CI's run of commit f20ad69: at most 0.913 for the sine and PRBS7, 0.962 for the overdrive (a follower's p-well at ss_cold) and 0.967 with iref at 110 µA; the worst share of vddo is 0.918 (the replica's p-well).
   * - U6
     - The model rows compare the model's -3 dB point with the one it was fitted to, so they read 1e-6 to 2e-4 % and cannot fail.
     - serious
     - The model bench runs the input pair (loaded by the followers), the followers with their coupling (loaded by the stack) and the output stack (loaded by the line) each in its own deck, fits each with a gain, a pole pair and a zero, and soft limiters to the pair's and the stack's own compression steps. The assembled model is compared with a separate AC run of the whole driver, whose response the fit never sees (design note on the model).
     - model_bw_low and model_bw_high in CI's run of commit f20ad69: 0.09 to 1.32% and 0.08 to 0.67% over the five corners, shape errors 0.008 to 0.043 dB rms. The range-pin fault moves the model's a_high from 2.093 to 0.857 at tt.
   * - U7
     - The test trim picked code 7, the top of the table, at both ss corners.
     - minor
     - A fourth trim bit, steps of 0.16 to 0.23 dB, and a 9.45 dB target (design note on gain accuracy).
     - trim_spare: codes 7 at tt, 10 at ss and 4 at ff. `make crossings`: trim_step at most 0.233 dB, trim_monotonic 0 at ss, tt and ff.
   * - U8
     - CI spent 11,200 s of testbench time in the models configuration, about 95 minutes on two cores.
     - minor
     - The compression searches of p1db and stress_over start near the compression point and step only until it is bracketed, the overdrive runs are 15 ns shorter, the model bench reuses the trim search's operating point, and every transient caps its time step at what its waveform needs. The trim search settles one bit at a time.
     - About 4,260 s of testbenches over the three configurations, 12 min 56 s for the whole of CI on eight cores (commit 82db06d) and 39 min 38 s on two (`taskset -c 0,1 bash .ci/run`, commit 88bea3e).
   * - U9
     - The README gave ten mismatch samples where p1db and stress take eight, and no document gave the input capacitance or the bandwidth from a 50 Ω source.
     - minor
     - The README gives each row's sample count, and the datasheet the input capacitance and the bandwidth from the source.
     - README; datasheet, section on the input and step response: about 320 fF a pin in the low range and 420 fF in the high range, 1307 MHz from the source at ss_hot.
   * - U10
     - Seven statements in the datasheet and README claimed more than the runs show.
     - minor
     - Narrowed: crossing gain, rail edges, code 0000 overdrive, model card, pad capacitance, trim step, open pins at 110 µA.
     - datasheet, README

Review of the margins plan
--------------------------

The plan for the margins work was read once more for demands that could not hold together or that broke a budget, and was corrected before the work began.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - V1
     - The low range already peaked by 0.48 to 1.58 dB from the off range switch, and a cap across the whole R_S would put its zero four times lower in the low range.
     - serious
     - The zero cap sits across the high range's own branch only. The low range's peak came mostly from the pair sources' p-well junctions, and a cap across the pair outputs lowers the pole onto it.
     - peak_low at most 0.49 dB (ff_hot), peak_high at most 0.03 dB.
   * - V2
     - With the shelf and 1 dB of peaking the high range's highest gain could have reached 11.4 dB at ff_cold.
     - serious
     - The gain rows read the 100 MHz gain, flat within 0.1 dB from 1 MHz, with high-range peaking under 0.5 dB and the highest gain under 11 dB.
     - gain_high_max 10.41 dB at ff_cold, flat_high at most 0.029 dB.
   * - V3
     - A 0.25 V inner margin on every gate would have starved the range switch and the open trim switches.
     - serious
     - The margin applies only where a rail would otherwise put more than 1.8 V across a device (the PMOS trim switches). The range gate takes a series resistor and a pull-down.
     - stress rows at trim codes 0000 and 1111: the trim3 switch peaks at 1.578 to 1.655 V; open_pins_gain holds at every corner.
   * - V4
     - 90 µA gave about 1.07 Vpp at ss_hot by scaling, 110 µA raised the overdrive gate-body stress, and process, iref and a spare code each way needed about ten codes.
     - serious
     - 13% more tail, stress_over at 110 µA as a row, and a fourth trim bit.
     - p1db_iref_low 1.347 Vpp at ss_hot, stress_over_iref_high 1.795 V, trim_spare_iref 4 to 11.
   * - V5
     - The added rows and the next work's block runs would take the testbenches to about 13,000 s, far past an hour on two cores.
     - serious
     - A budget of about 6,000 s for both pieces of work, the specification's 30-minute aim, and the two-core time measured again after the next work.
     - About 4,260 s of testbenches in CI's run of commit 82db06d.

Planted faults
--------------

Each fault is a patch that signoff applies to a copy of the project. Each must turn a passing row into a failing one.

.. list-table::
   :header-rows: 1
   :widths: 25 35 15 25

   * - Patch
     - Slip
     - Fails
     - Effect
   * - tests/faults/stack_upper_pwell_untied.patch
     - The p-side upper device drawn without its guard-ring tie, so its p-well floats.
     - lvs (output stack)
     - LVS refuses the layout.
   * - tests/faults/stack_divider_swapped.patch
     - The two lengths of each upper-gate divider swapped, in the schematic and the layout alike.
     - spec:stress_sine_mos (output stack)
     - The upper gates rest at about 0.48 vddo, and an upper device takes 1.97 to 2.09 V drain to source over the five corners. LVS still matches.
   * - tests/faults/range_pin_resistor_to_vss.patch
     - The range pin's resistor wired from rangeg to vss, like the pull-down below it.
     - spec:gain_high
     - The range switch stays off, so the high range keeps the low range's degeneration: 1.66 dB in place of 9.43 dB at tt. The model bench's fitted pair gain of the high range, a_high, falls from 2.093 to 0.857 at tt, the low range's value (`signoff sim` of the model bench at tt on a patched copy of commit eb19424).
