# Input pair under overdrive

## Source floor fed from vdd

The first source floor drew its current from vdd through 150 ohm of res_high_po. When stress_over drove the low range 6 dB past compression at vdd 1.98 V, the input device on the off side had its source pulled to 0.14 V by its sink while its drain rose to vdd, because no current flowed in its load. It saw 1.84 V from drain to source and 1.84 V from gate to drain at typical.

Each floor device now draws from its own side's drain. A device driven off then still carries the floor current through its load, which holds its drain about 0.4 V under vdd. At 40 um the floor still let the source fall to 0.14 V at ss_cold, so it is 120 um. At typical, stress_over now reads 1.75 V in the CI run.

## Bleeders in triode at ff_hot

With 200 um bleeders, the high-range P1dB fell to 1.13 Vpp at ff_hot and 1.17 Vpp at ss_hot. The input devices' differential current stayed linear, but the bleeder on the high side of the swing went into triode about 0.2 V under vdd, and the bleeders carried a differential current of up to a quarter of the pair's. At 300 um the bleeder keeps its saturation voltage near 0.15 V, and P1dB reads 1.28 Vpp at ss_hot. The extra drain capacitance moves the high-range bandwidth at ss_hot from 1236 MHz to 1084 MHz.

## Level shifters with their bodies at vss

The two followers that shift the common-mode loop's inputs had their bodies at vss. Under overdrive the sensed common mode rose to 1.80 V, which was the worst gate-to-body voltage in stress_over at typical. They now sit in their own p-wells with their bodies at their sources.

The figures are from stress_over, p1db and ac runs through the block runner that `signoff sim` has since replaced at the corners named, on the schematic, on 2026-12-22, and from the CI run of that day where it says so.
