Design review
=============

The plan was reviewed before any circuit existed by working concrete cases through it at the worst corner. Each finding below names the testbench or run that shows its fix, with the figures of the CI `signoff run` of 2026-12-22 over the five corners on the schematic. Where the run does not exist yet, the finding says so and its part stands in signoff/pending.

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
     - stress_sine, stress_prbs and stress_over at trim codes 000 and 111, range toggled in stress_over. Met at every corner except stress_over at ss_cold, 1.837 V on a follower after the toggle (pending).
   * - R2
     - Low range overdriven at 1.98 V: the starved sink pulls the off side's source to 0.07 V and the input device sees 1.9 V drain to source.
     - serious
     - A source floor holds each pair source 0.3 V above vss once vdd passes 1.8 V.
     - stress_over, low range. The floor first drew from vdd and let the off side's drain reach vdd (1.84 V). It now draws from the pair drain and is 120 µm wide. The input devices reach 1.75 V at tt and 1.64 to 1.76 V at ss_hot, ff_cold and ff_hot, but 1.81 V at ss_cold (pending).
   * - R3
     - ff_hot with fixed bleeder currents: R_L low after trim leaves the bleeder 0.08 V, so P1dB and HD3 miss.
     - serious
     - A common-mode loop servos the bleeders so the pair outputs sit 0.42 V below vdd. Its phase margin is a row.
     - p1db, hd3 and stability at all five corners: P1dB at least 1.29 Vpp, HD3 at most -40.7 dBc, phase margin at least 70°.
   * - R4
     - ss_cold at 1.62 V, low range at full scale, with the input common mode at 1.2 or 1.4 V.
     - serious
     - Input common mode 1.30 V ± 0.03 V, pair at 10 to 25 µA/µm, bodies at their sources.
     - not run yet: needs the crossing runs at 1.27 and 1.33 V, which come with the corner work
   * - R5
     - Cascoded sinks and a replica fed from the core rail leave triode at ss_cold.
     - serious
     - Single-device sinks, cascodes only on the reference side, replica fed from vddo through res_high_po.
     - p1db at ss_cold (1.40 Vpp) and the bias block testbench.
   * - R6
     - ff_hot after a 27 °C trim reads below 8.0 dB in the high range.
     - serious
     - Gain budgeted with gm/Id per corner, output stage gain 1.5, eight trim codes in steps of at most 0.3 dB.
     - not run yet: needs the trim search, which is on the pending list
   * - R7
     - Leg off at 3.45 V: the upper device's own Cgd lifts its gate, mid rises to 2.15 V.
     - serious
     - About 1 pF of cap_mim_m3_1 from each upper gate to vss with a small cap from the output.
     - stress_sine and stress_over at all five corners. The stack's devices reach at most 1.56 V in stress_sine and 1.79 V in stress_over (a lower device at ff_hot).
   * - R8
     - ss_hot after extraction: the pair output pole falls to 0.86 GHz with a wide bleeder.
     - serious
     - Single bleeder near 8 µA/µm, node budget 0.25 pF.
     - ac at ss_hot on the schematic, 1033 MHz in the high range. The extracted run waits for the layouts.
   * - R9
     - vddo up with vdd or iref absent: mid settles near 1.9 V against a lower device at 0 V.
     - serious
     - A lower-gate keeper from vddo holds the lower gates near 1.0 V while the bias tree is off.
     - sequencing_vddo at all five corners, at most 1.44 V (ss_cold), once the follower sources and the replica's p-well have bleeds to vss (design note on power sequencing).
   * - R10
     - Low range 6 dB past compression needs about ±1.0 V a side, beyond a bench clipped at the rails.
     - serious
     - The overdrive bench drives the 50 Ω sources as far as the level needs and prints the level beside the compression point.
     - stress_over prints p1db_in_range0 and applied_range0 (1.55 and 3.11 Vpp differential at tt).
   * - R11
     - ss_cold at 1.98 V, high range overdriven: the follower sees 1.8 to 1.9 V drain to source.
     - serious
     - About 100 Ω of res_high_po in each follower drain, bypassed with cap_mim_m3_1.
     - stress_over, high range. Met in steady overdrive, but the toggle from the low range's overdrive turns a follower off and it reaches 1.837 V at ss_cold (pending).
   * - R12
     - A 1 MHz coupling corner droops 3.5% over seven equal PRBS7 bits.
     - minor
     - Coupling corner at or below 0.5 MHz.
     - function and eye at tt: 0 bit errors in both ranges, eye height 98%. The follower block testbench measures the corner at 0.37 MHz at tt and 0.47 MHz at ff_cold.
   * - R13
     - vddo absent and a fast vdd ramp kick the lower gates to 2.1 to 2.7 V.
     - minor
     - A minimum vdd ramp time of 10 µs, which the sequencing bench uses.
     - sequencing at all five corners. The 10 µs vdd ramp peaks at 1.62 V, and with iref absent the bias tree's default bias holds the worst device at 1.67 V.
   * - R14
     - Body effect on the degeneration lowers the stack gain to 1.54.
     - minor
     - Folded into R6.
     - ac at tt, 9.78 dB in the high range.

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
