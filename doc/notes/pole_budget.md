# Pole budget

The high range's bandwidth is set by the input pair's outputs. Each pair output carries R_L, trimmed to its highest value at ss_hot, against the drains of the input device, bleeder and floor, the follower's gate, the trim branches and the drawn wiring. The other nodes of the signal path sit at 3 GHz and above.

## Poles at ss_hot

Each pole below is a node's resistance and capacitance a side, in the differential mode, with the high range selected and the trim code found at test. The resistance is the node's impedance at 1 MHz and the capacitance its susceptance at 200 MHz, with the driving stage's input held at AC ground where the node is a source (follower output, mid node) and the stack's input held for the output.

| Node | Commit 3c3c338, code 7 | | | Commit 82db06d, code 10 | | |
|---|---|---|---|---|---|---|
| | R (Ω) | C (fF) | Pole (MHz) | R (Ω) | C (fF) | Pole (MHz) |
| pair output (pd_p, pd_n) | 502 | 503 | 630 | 426 | 773 | 483 |
| follower output | 33.6 | 1585 | 2990 | 33.6 | 1528 | 3100 |
| output | 49.9 | 863 | 3700 | 48.7 | 825 | 3960 |
| mid node | 10.5 | 979 | 15500 | 9.8 | 913 | 17800 |
| -3 dB point against the flat band | | | 671 | | | 1339 |

The pair output's capacitance now includes about 100 fF of cap across the two outputs at this corner (xclp and xcln, about 200 fF a side in the differential mode). The rest of its rise is the larger trim array and the honest wire estimates of the schematic blocks (30 fF on each follower gate route and 10 fF on each common-mode sense route). R_L is 10% lower than before, because the stack's gain rose when the lower devices' bodies moved to their own sources.

## The zero

xcz (18 x 18 um, about 0.78 pF at the high cap corner with its extracted plates) sits across the high range's own R_S branch, between the range switch and sn. With the branch's 383 Ω at the high res corner and the switch in series, it places a zero near 490 MHz, on the pair output's pole. Both are res_high_po against cap_mim_m3_1 and the device capacitances, so the pair moves together over the corners: the high range peaks by at most 0.03 dB over the five corners. The zero's own pole lies where the degeneration is shorted and only the input devices' 1/gm remains, several times higher.

In the low range the switch is off and xcz hangs from sp only through the switch's off capacitance. There, the capacitance of the pair's sources to AC ground (the p-well junctions to the deep n-well, the tail sinks' drains, the floors and the off switch) bypasses R_S and put a zero under the pair output's pole. The low range peaked by 1.5 to 2.2 dB near 1 GHz. The p-well junctions alone accounted for about 1 dB of it at tt, and halving the range switch for 0.6 dB. xclp and xcln lower the pair output's pole onto that zero instead, and the low range now peaks by at most 0.49 dB (ff_hot) with its -3 dB point at 2211 MHz or more.

## Results

| Corner | bw_high (MHz) | bw_low (MHz) | Peaking, high (dB) | Peaking, low (dB) |
|---|---|---|---|---|
| tt | 1652 | 2701 | 0.029 | 0.079 |
| ss_cold | 1505 | 2393 | 0.020 | 0.020 |
| ss_hot | 1339 | 2211 | 0.023 | 0.081 |
| ff_cold | 2066 | 3109 | 0.003 | 0.417 |
| ff_hot | 1755 | 2694 | 0.019 | 0.489 |

The 1 GHz stretch rows now hold at every corner with 34% to spare at ss_hot, which leaves room for the follower, the common-mode loop and the bias tree to be drawn.

## Failure on the way

The output caps were first drawn as 5.5 um squares, sized at 2 fF/um² for 38 fF each, but the kit's model adds the perimeter and the high cap corner 11.5%, so each came to about 75 fF. The low range then drooped by 0.12 dB at 100 MHz at ss_hot and the high range reached only 926 MHz there with the pair drawn alone. At 4.2 um each cap came to 38 fF at typical. With R_L 10% lower the caps are now 4.45 um, about 43 fF each, and xcz 18 um.

## Runs

The poles are from ngspice runs on the ac testbench netlists at ss_hot, with a differential test current on each node, on 2026-12-23: the netlist of commit 3c3c338 and the one of CI's run of commit 82db06d, both with both drawn blocks extracted. The results table is from that CI run. The contributions to the low range's peaking are from the ac testbench's netlist at tt with each element removed in turn, on the same day. The branch resistance, the cap values and the zero's frequency are computed from the kit's sheet resistance and cap density at the high corners, not measured.
