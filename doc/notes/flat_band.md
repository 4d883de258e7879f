# Flat band

The ac testbench takes each -3 dB point against the highest gain from 1 MHz up, not against the gain at 100 MHz, and it prints how far the gain between 1 and 100 MHz departs from the 100 MHz gain (flat_low_db, flat_high_db) and how far the highest gain rises above it (peak_low_db, peak_high_db). The gain rows still read the gain at 100 MHz. Measured that way, the driver as it stood at commit 3c3c338 had a shelf in both ranges and reached only 671 MHz in the high range at ss_hot.

## The shelf

| Corner, commit 3c3c338 | Gain at 100 MHz, high (dB) | Highest gain, high (dB) | Departure 1 to 100 MHz, high (dB) | bw_high against the flat band (MHz) | Departure 1 to 100 MHz, low (dB) |
|---|---|---|---|---|---|
| tt | 9.571 | 9.794 | 0.293 | 910 | 0.427 |
| ss_cold | 9.589 | 9.811 | 0.222 | 702 | 0.310 |
| ss_hot | 8.676 | 8.893 | 0.218 | 671 | 0.307 |
| ff_cold | 10.743 | 11.009 | 0.582 | 1096 | 0.664 |
| ff_hot | 8.798 | 9.083 | 0.477 | 1022 | 0.574 |

The highest gain lay near 5.6 MHz, and at ff_cold it passed the 11 dB limit of the gain row. Two effects made it, and splitting the gain by stage at ss_hot with code 7 separated them.

| Frequency | Coupling (dB) | Stack (dB) | Upper gate over output | Mid node over output |
|---|---|---|---|---|
| 1 MHz | -0.674 | 1.998 | 0.013 | 0.251 |
| 5.6 MHz | -0.340 | 1.987 | 0.065 | 0.273 |
| 20 MHz | -0.341 | 1.923 | 0.187 | 0.400 |
| 100 MHz | -0.349 | 1.855 | 0.256 | 0.495 |

The stack's gain fell by 0.14 dB between 5 and 100 MHz. Its upper gate takes about a quarter of the output swing through the 0.16 pF cap from the output against the 0.97 pF cap to vss, which is how the two devices share the drain swing. The divider from vddo alone, 4.6 kohm against about 1.3 pF, held the gate still below about 20 MHz. The mid node then followed the output by only a quarter instead of a half, and the lower device's drain conductance let its current change with the output less than above 20 MHz. The stack's gain was therefore higher at low frequencies.

The coupling into the lower gates cost a further 0.33 dB at 1 MHz, because R_b (48 kohm) and C_c (9 pF) put its corner near 0.3 MHz at ss_hot and 0.45 MHz at ff_cold.

The range switch's floating body was suspected first. Tying the body to sp, or raising its 97 kohm tie a hundred times, moved the high range's shelf by under 0.01 dB on the same netlist, so it was not the cause.

## The fix

- The upper gate now has a resistor from its own output (xrcop, xrcon, 13.5 kohm) beside the divider from vddo (7.4 kohm) and to vss (13.1 kohm). The output resistor carries 0.26 of the gate's conductance, the same share as the capacitive divider, so the gate follows 0.26 of the output swing from DC up and the gate rests at 0.68 vddo with the output 0.7 V under vddo. The stack's gain is then the same from DC to 100 MHz within 0.005 dB.
- R_b is 300 kohm. The gate draws no current, so R_b sets no offset, and the corner falls between 44 and 72 kHz over the corners (the model bench's fitted f_hp in the same CI run). The lower-gate keeper, a 470 kohm path from a 1.0 V tap of vddo, would have pulled each lower gate 0.2 V under vlg through so large an R_b, so it was removed. With vdd down the replica still holds vlg near 1.3 V, and with it the lower gates, and the sequencing rows hold without it (design note on power sequencing).

With both drawn blocks extracted and the rest of the redesign in (design note on the pole budget), the departure between 1 and 100 MHz is at most 0.059 dB in the low range and 0.029 dB in the high range over the five corners, the peaking at most 0.49 and 0.03 dB, and the highest gain at ff_cold 10.41 dB.

## Runs

The figures of commit 3c3c338 are from its ac testbench netlists with the measurement above, at each corner's test code, run in ngspice on 2026-12-23. The stage split and the gate and mid-node shares are from the same ss_hot netlist, and the body experiments from that netlist with the input pair on its schematic. The figures after the fix are from CI's run of commit 82db06d on 2026-12-23, with both drawn blocks extracted.
