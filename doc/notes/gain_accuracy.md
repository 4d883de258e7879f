# Gain accuracy

The driver's gain is the product of four stages: the input pair, the followers, the coupling into the lower gates, and the output stack. benches/gain_split.sp measures each at 100 MHz from the differential voltages at the pair inputs, the pair outputs, the follower sources, the lower gates and the outputs, and splits the pair further into its source ratio (voltage across R_S over the input) and its load ratio (pair output over the voltage across R_S). Operating-point conductances come from the same netlist with `--schematic`.

## Where the spread came from

The first circuit, at trim code 011, gave these stage gains in dB (high range unless marked).

| Corner | Pair | Pair, low range | Follower | Coupling | Stack | Driver | Driver, low range |
|---|---|---|---|---|---|---|---|
| tt | 7.55 | -1.67 | -0.55 | -0.36 | 3.15 | 9.78 | 0.57 |
| ss_cold | 7.84 | -1.14 | -0.52 | -0.31 | 2.48 | 9.49 | 0.51 |
| ss_hot | 7.56 | -1.24 | -0.53 | -0.31 | 1.86 | 8.58 | -0.22 |
| ff_cold | 7.68 | -1.89 | -0.57 | -0.41 | 4.91 | 11.61 | 2.04 |
| ff_hot | 6.56 | -2.38 | -0.72 | -0.43 | 3.60 | 9.01 | 0.07 |
| ss at 27 °C, 1.8 V, 3.3 V | 8.23 | -1.19 | -0.45 | -0.31 | 2.34 | 9.80 | 0.38 |
| ff at 27 °C, 1.8 V, 3.3 V | 6.62 | -2.25 | -0.66 | -0.43 | 4.21 | 9.74 | 0.87 |

The three processes agreed at 27 °C only because two large terms cancelled. The stack's gain is 100 Ω over (1 + η)R_D plus 2/gm, so it follows the absolute value of the poly against the external line and moved by 1.87 dB between ss and ff at 27 °C. The pair moved the other way by 1.61 dB, through device terms that have nothing to do with R_L/R_S. A trim at test removes what differs between the processes at 27 °C, and what remains is each corner's drift from its own process at 27 °C: -1.22 dB (ss_hot) to +1.87 dB (ff_cold) in the high range, a 3.09 dB span in a 3 dB window.

The operating point named the pair's terms.

| Element, first circuit | ss_hot | tt | ff_cold | ff_hot | Against |
|---|---|---|---|---|---|
| range switch on-resistance (80 µm) | 73 Ω | 30 Ω | 15 Ω | 27 Ω | 336 Ω high-range branch |
| input device gm | 26.1 mS | 28.7 mS | 37.3 mS | 26.5 mS | R_S/2 of about 80 Ω |
| input device gds | 0.96 mS | 1.39 mS | 1.96 mS | 1.81 mS | fed back through the 400 Ω load |
| floor device gm | 2.6 µS | 3.8 µS | 5.0 µS | 72 µS | negligible |
| sink gds | 0.35 mS | 0.33 mS | 0.33 mS | 0.31 mS | 1.9 mS of low-range R_S |
| bleeder gds | 0.32 mS | 0.37 mS | 0.43 mS | 0.44 mS | 2.5 mS of R_L |
| stack leg current | 11.3 mA | 12.3 mA | 13.1 mA | 13.1 mA | |
| lower device gm | 0.089 S | 0.106 S | 0.150 S | 0.104 S | (1 + η)R_D of about 45 Ω |

The range switch, whose gate the pin divider holds at 0.82 vdd, was the largest single term. The second was the input devices' drain conductance. At L = 0.15 µm the drain swing, which is the pair's own output, feeds back through gds as if the degeneration were larger, and gds moves with process and with vdd, because the loop holds the drain at vdd - 0.42 V while the source follows the fixed input common mode. At ff and 27 °C, raising vdd from 1.8 to 1.98 V moved the pair by +0.37 dB and cooling to -20 °C by +0.39 dB. The shunts beside R_L and R_S (sinks, bleeders, sense) stay nearly constant across the corners and only set the nominal gain, and the floor device carries no signal in linear operation.

## What was changed

| Change | Effect |
|---|---|
| range switch 80 → 400 µm, later 160 µm on a floating body (below) | on-resistance 3 to 15 Ω at 400 µm, high-range spread at one code 3.03 → 2.57 dB with no loss of bandwidth (888 MHz at ss_hot, code 111) |
| input devices L 0.15 → 0.18 µm, 150 → 180 µm wide | the pair's own drift over temperature and supply at one process cut from up to 1.06 dB to 0.22 dB; bandwidth at ss_hot, code 111, 888 → 865 MHz |
| R_S up 9.6% in both branches, R_L and the trim branches down 8% | places the trim's eight codes across the process spread, lowers the pair's 1/gm share and regains bandwidth |
| trim searched at 27 °C, 1.8 V and 3.3 V, to 9.60 dB | removes the process part, which is now almost all in the stack |

The trim target follows from the measured drift. At the code each process picks, the corners lie between -1.03 dB (ff_hot) and +0.83 dB (ff_cold) of the gain at test conditions. A target of 9.60 dB centres that span in the 8 to 11 dB window.

## Result

At one code (011) the stage gains are now as follows.

| Corner | Pair | Pair, low range | Follower | Coupling | Stack | Driver | Driver, low range |
|---|---|---|---|---|---|---|---|
| tt | 7.26 | -2.33 | -0.55 | -0.36 | 3.15 | 9.49 | -0.10 |
| ss_cold | 7.23 | -2.05 | -0.53 | -0.31 | 2.48 | 8.88 | -0.40 |
| ss_hot | 6.95 | -2.13 | -0.53 | -0.31 | 1.86 | 7.96 | -1.11 |
| ff_cold | 7.23 | -2.58 | -0.57 | -0.41 | 4.91 | 11.15 | 1.34 |
| ff_hot | 6.79 | -2.80 | -0.73 | -0.43 | 3.60 | 9.24 | -0.35 |
| ss at 27 °C, 1.8 V, 3.3 V | 7.25 | -2.11 | -0.46 | -0.31 | 2.34 | 8.82 | -0.54 |
| ff at 27 °C, 1.8 V, 3.3 V | 7.01 | -2.64 | -0.66 | -0.43 | 4.21 | 10.12 | 0.47 |

| Spread over the five corners | First circuit | Now |
|---|---|---|
| high range, one code (011) | 3.03 dB | 3.19 dB |
| low range, one code (011) | 2.26 dB | 2.46 dB |
| high range, each corner at its own test code | 3.09 dB (computed from the runs at 27 °C) | 1.86 dB (8.59 to 10.45 dB) |
| low range, each corner at its own test code | 1.97 dB (computed the same way) | 1.63 dB (-0.94 to 0.69 dB) |

The spread at one code did not shrink to 1.9 dB, and it cannot while the stack's gain is a ratio of the on-chip poly to the external line. What the pair no longer cancels is the res corner's ±15% on R_D, which the trim at test removes by design. The spread that the trim cannot remove, the drift of each process from its own 27 °C gain, fell from 3.09 to 1.86 dB in the high range. The input common mode moves the gain by 1.9 dB/V in the high range and 3.7 dB/V in the low range at ss_cold (1.27 against 1.33 V, `make crossings` of 2026-12-23, after the switch was narrowed), so the low range misses the aim of 2 dB/V. At the 0.03 V tolerance that is 0.11 dB.

The stack is now the largest drift term, about ±0.65 dB over temperature, because its 2/gm is about 30% of the degeneration. Lower devices of 540 and 720 µm were tried. They cut the ff drift over temperature only from 1.31 to 1.15 and 1.02 dB, since gm grows far less than the width at these densities, while the coupling loss grew from 0.36 to 0.61 dB and the lower gates' capacitance doubled. The stack was left at 360 µm.

Two other range schemes were tried and dropped. Two degenerated pairs with the tail steered between them removed the switch from the signal path but put a second pair's drains on the pair outputs, and the high range fell to 681 MHz at ss_hot with code 111. The idle pair's sources also floated up to its drains on the p-well leakage, and keepers that held them down made the idle pair conduct and add 0.67 dB to the low range.

## Low-range peaking from the wide switch

The 400 µm switch brought a fault of its own. Off in the low range, its junctions and overlaps carry the signal from sp into rsw, and from there through the 336 Ω branch to sn, so at high frequency the 1.05 kΩ of R_S is bypassed. The low range peaked by 4.3 to 5.2 dB over the corners, and its PRBS7 edges overshot by about 75% at tt (0.95 V against a 0.54 V settled level). The eye row read 70.8% on the extracted stack, at the edge of its 70% limit, because the widest opening then fell at an edge.

Without any switch the low range peaks by 0.18 dB, and with the 80 µm switch of the first circuit by 1.28 dB (tt). The peak follows the switch's off capacitance, which grows with the width that lowers its on-resistance. Tying the switch's body to vss instead of sp left 2.87 dB, and a capacitor on the gate made it worse, since both only move the capacitance to ground. The switch now sits at 160 µm in a p-well of its own, tied to sp through about 100 kΩ of res_high_po. The body then floats at signal frequencies and the source and drain junctions appear in series.

| Switch, trim code 011 | Low-range peak (dB) | High range, ss_hot to ff_cold (dB) |
|---|---|---|
| 400 µm, body on sp | 4.26 to 5.19 | 8.43 to 10.86 |
| 240 µm, floating body | 1.15 to 2.35 | 8.34 to 10.83 |
| 160 µm, floating body | 0.48 to 1.58 | 8.23 to 10.80 |

The narrower switch costs 0.2 dB at ss_hot and 0.06 dB at ff_cold in the high range at one code, and the trim takes up the rest. With the code found at test, the five corners read 8.42 to 10.35 dB in the high range (spread 1.92 dB) and -1.11 to 0.54 dB in the low range (spread 1.65 dB), and the PRBS7 eye at tt reads 98.5% in the low range.

These figures are from the ac testbench's netlists at the five corners with the analysis replaced by a sweep from 10 MHz to 10 GHz (peak over the gain at 100 MHz), run in ngspice on 2026-12-22 with the drawn stack extracted and the pair on the schematic, and from `signoff sim signoff/wilstack.toml ac --schematic --samples 0` at the five corners and `signoff sim signoff/wilstack.toml eye --corner tt --schematic` on the same day.

## Corner supplies

The ac testbench's figures at the slow and fast corners in this note were measured at the corner's process and temperature but at 1.8 V and 3.3 V, because the trim search lost the corner's supplies (design note on testbench faults). At the corners' own supplies, with the same test codes, the high range reads 8.68 dB (ss_hot) to 10.74 dB (ff_cold), a 2.07 dB span against the 1.92 dB given above, and the low range -0.80 to 0.90 dB. The 9.60 dB target was chosen from the figures at 1.8 V and 3.3 V and was not moved. Every gain row holds with it. The five-corner table in the README gives the figures of CI's run with the fix.

## Runs

Every figure here is from `signoff sim` on the schematic on 2026-12-22: benches/gain_split.sp, benches/trim_sweep.sp and benches/ac.sp at the five corners and at 27 °C, 1.8 V and 3.3 V (`--at`), through crossings/wilstack_corners.toml, and operating points of the ac netlist with `--schematic`. The common-mode figures are from `make crossings` of the same day. The first circuit's figures are from the same benches on the netlists as they stood before these changes.

## Four trim bits

The test codes of the three-bit table ran from 2 at ff to 7 at ss, the top of the table, and 120 µA of iref ran ff_cold to code 0, so a part slower than the ss models, or one with iref off by 10%, had no code left. Process alone moves the code found at test by about 1.2 dB and iref's ±10% by about 0.2 dB more, which eight codes of at most 0.3 dB could not hold with a spare code each way. The trim now has four bits (trim3 to trim0), with branches of 8, 4, 2 and 1 units of about 2.5% of the load's conductance, all built from one 1.41 x 5.67 um strip. The test target is 9.45 dB, set so that the five corners sit symmetrically inside the 8 to 11 dB window.

| Process | Code found at test, iref 100 µA | Codes at 90 and 110 µA | Step (dB) |
|---|---|---|---|
| ss | 10 | 11 and 9 | 0.16 to 0.23 |
| tt | 7 | | 0.17 to 0.23 |
| ff | 4 | 6 and 4 | 0.17 to 0.23 |

The five corners then read 8.52 (ff_hot) to 10.41 dB (ff_cold) in the high range, 0.52 and 0.59 dB inside the limits, and -0.86 to 0.80 dB in the low range. R_S of the low range was shortened by 7% so that the low range sits as centred as the high one. The table is monotonic at ss, tt and ff in both ranges.

When the lower output devices' bodies moved from the tail to their own sources, the stack's gain rose by about 0.9 dB and the test codes fell to 0 at ff. R_L and every trim unit were lowered by 10% together, which keeps the steps in dB and brings the codes back to the middle.

The codes at test, the corner gains and the iref codes are from CI's run of commit 82db06d on 2026-12-23, and the steps from `make crossings` on the same commit.
