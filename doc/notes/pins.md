# Pins left open

Every static pin reaches its switch through res_high_po in the common-mode loop's leaf, and each has a defined state when it is left open: range reads 0 (the low range) and the trim pins read code 0111, the middle of the table.

| Pin | Network | Gate, pin high | Gate, pin low | Gate, pin open |
|---|---|---|---|---|
| range | 25 kohm from the pin, 250 kohm to vss | 0.91 vdd | vss | vss |
| trim2, trim1, trim0 | 25 kohm from the pin, 100 kohm to vdd | vdd | 0.2 vdd | vdd |
| trim3 | 25 kohm from the pin, 250 kohm to vss, clamp follower at 0.6 vdd | 0.91 vdd | 0.32 to 0.40 V at 1.98 V | 0.44 to 0.52 V at 1.98 V |

The range switch's source sits near 0.5 V, so its gate can take the pin's whole swing, and the pull-down alone gives the open state with the switch's full drive at 1.62 V. The first divider (25 kohm from the pin against 92 kohm to each rail) put an open pin at vdd/2, where the switch was half on and the gain lay between the ranges.

The trim switches are PMOS with their sources at vdd, so each gate must stay at least 0.25 V above vss at 1.98 V. A pull-up gives trim2 to trim0 their open state, and a pin driven low puts the gate at 0.2 vdd, 0.4 V at 1.98 V. The middle of the table needs one bit that reads 0 when open, and a resistor network cannot give it: the open pin must pull the gate low enough to turn the switch on at 1.62 V and ss_cold, where the PMOS needs about 1 V, while a pin driven low must leave the gate 0.25 V above vss and a pin driven high must still turn the switch off. A divider that met any two of these missed the third. trim3 therefore has a pull-down, and a small NMOS follower (xclamp3, its gate at 0.6 vdd and its drain 40 kohm under vdd) sources current whenever the gate falls under about 0.5 V at 1.98 V. With the clamp's gate first at 0.45 vdd, the switch read 1.856 V gate to source at ss_cold in stress_sine. At 0.6 vdd the trim3 switch peaks at 1.58 to 1.66 V over the five corners.

## Results

The testbench open_pins leaves all five pins open behind 0.2 pF pads, with their sources set to the high range and code 1111 so that a pin that still reached its source would show, and reads the gain at 100 MHz. open_pins_stress drives the 1.2 Vpp 500 MHz sine with every pin open at vdd 1.98 V and vddo 3.45 V and runs the peak-stress scan.

| Corner | Gain, pins open (dB) | Gain at the code found at test, low range (dB) |
|---|---|---|
| tt | -0.05 | -0.07 |
| ss_cold | -0.48 | 0.17 |
| ss_hot | -1.17 | -0.55 |
| ff_cold | 1.37 | 0.80 |
| ff_hot | -0.30 | -0.86 |

At iref 100 µA an open part holds the low range's limits of ±1.5 dB at every corner, with 0.13 dB to spare at ff_cold, because code 0111 leaves the process untrimmed. With iref at 110 µA it reads 1.522 dB at ff_cold, over the limit (design review X4). A part is meant to be trimmed at test. open_pins_stress reads 1.655 V at ss_cold.

The gains and the stress figure are from CI's run of commit 82db06d on 2026-12-23, with both drawn blocks extracted, and the gate levels from open_pins and stress_sine at tt, ss_cold and ff_hot at vdd 1.98 V on the schematic the same day.
