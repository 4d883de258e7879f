# Input pair under overdrive

## Source floor fed from vdd

The first source floor drew its current from vdd through 150 ohm of res_high_po. When stress_over drove the low range 6 dB past compression at vdd 1.98 V, the input device on the off side had its source pulled to 0.14 V by its sink while its drain rose to vdd, because no current flowed in its load. It saw 1.84 V from drain to source and 1.84 V from gate to drain at typical.

Each floor device now draws from its own side's drain. A device driven off then still carries the floor current through its load, which holds its drain about 0.4 V under vdd. At 40 um the floor still let the source fall to 0.14 V at ss_cold, so it is 120 um. At typical, stress_over now reads 1.75 V in the CI run.

## Bleeders in triode at ff_hot

With 200 um bleeders, the high-range P1dB fell to 1.13 Vpp at ff_hot and 1.17 Vpp at ss_hot. The input devices' differential current stayed linear, but the bleeder on the high side of the swing went into triode about 0.2 V under vdd, and the bleeders carried a differential current of up to a quarter of the pair's. At 300 um the bleeder keeps its saturation voltage near 0.15 V, and P1dB reads 1.28 Vpp at ss_hot. The extra drain capacitance moves the high-range bandwidth at ss_hot from 1236 MHz to 1084 MHz.

## Level shifters with their bodies at vss

The two followers that shift the common-mode loop's inputs had their bodies at vss. Under overdrive the sensed common mode rose to 1.80 V, which was the worst gate-to-body voltage in stress_over at typical. They now sit in their own p-wells with their bodies at their sources.

The figures are from stress_over, p1db and ac runs through the block runner that `signoff sim` has since replaced at the corners named, on the schematic, on 2026-12-22, and from the CI run of that day where it says so.

## Range toggle under overdrive

stress_over toggles the range pin into the high range while the low range is overdriven. At ss_cold and vdd 1.98 V a follower read 1.837 V drain to source, and an input device 1.812 V. The pair's on side pulls its drain toward 0.3 V within a nanosecond, faster than the follower's source can follow through C_c, so the follower turns off and its sink pulls the source down while the drain sits at vdd.

The floor devices' own Cgd first pulled the floor gate 70 mV down in the overdrive, which let the pair sources fall. A 0.97 pF cap_mim_m3_1 from the floor gate to vss holds it, and the schematic then read 1.791 V, on a follower at the start of the high-range overdrive. With both blocks drawn and the range switch narrowed to 160 um on its floating body, the extracted driver read 1.833 V on a follower after the toggle again, and 1.809 V with the switch's body on sp.

Each follower now has a source floor (xclp, xcln): a 40 um nfet_01v8 from the follower's drain feed to its source, its gate at 0.47 vdd from a decoupled res_high_po divider. It does not hold the source up: after the toggle at ss_cold the n-side source still falls to 0.07 V. Its current through the 100 ohm feed pulls the follower's drain to 1.82 V there instead of 1.98 V, so the follower reads 1.746 V. At 1.62 V its gate sits at 0.76 V, and the rows that swing the follower furthest moved by under 1% (table below). The extracted driver then reads 1.750 V at ss_cold, on an input device. The source and drain-feed voltages are read from the stress_over waveforms of CI's run on 2026-12-23 (ss_cold, low range, trim code 7).

| Figure, after the follower's source floors | Before | After |
|---|---|---|
| stress_over_mos, ss_cold (V) | 1.833 | 1.750 |
| p1db, ss_hot (Vpp) | 1.297 | 1.289 |
| hd3, ff_hot (dBc) | -41.20 | -41.20 |
| fullscale_low_fast, ff_hot at 1.62 V (dB) | 0.480 | 0.481 |

The figures are from `signoff sim signoff/wilstack.toml` with both drawn blocks extracted on 2026-12-22 and 23 (stress_over at ss_cold, p1db at ss_hot, hd3 and fullscale_low at ff_hot), against `signoff run signoff/wilstack.toml -j 4` of 2026-12-22 before the change. The 1.809 V with the body on sp is from the same stress_over netlist with the switch's body node shorted to sp, run in ngspice.
