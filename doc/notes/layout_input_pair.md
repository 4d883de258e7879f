# Input pair layout

The input pair is drawn by layout/wilstack_input_pair.tcl, which places the kit's device generators in Magic, wires them on metal1 to metal4 and labels every port on metal in the top cell. `make layout` writes build/layout/wilstack_input_pair.gds and prints the drawn wells. The device sizes are the variables at the top of the script, and each MOS is drawn as two halves of nf fingers, w being one finger.

![Input pair layout](../layout_input_pair.png)

## Floorplan

The cell is 103.6 x 91.4 um (9468 um²). One deep n-well in the middle holds three rows of nfet_01v8, each group in an isolated p-well of its own:

- The input devices form a common-centroid quad in the order inp, inn, inn, inp, with a two-finger dummy at both ends. The dummies share the outer p-wells and have every terminal on the p-well tap. The drain tracks run above the quad, and the source and gate tracks below it.
- The two source floors sit below the quad, each in a p-well tied to its own side's source.
- The range switch is drawn as two halves of 16 fingers in one p-well, below the floors. Its p-well (bsw) reaches sp only through the body resistor, four 0.35 um strips of 26 um in series (about 97 kohm) right of R_S, so the body floats at signal frequencies. The source strap therefore takes no via to the ring, and bsw rises from the ring's right edge to the resistor on metal2 and metal3.

The deep n-well has an n-tap strip along its top and bottom edges, which the vdd trunk on the left reaches on metal1.

Above the deep n-well, R_L and the trim branches are two arrays of res_high_po strips. R_L is six 2.85 um strips, a dummy at each end and the four halves between them in the order p, n, n, p. The trim array is sixteen 1.41 um strips, with a dummy at each end and the 2.44 kohm units of the three branches interleaved p and n between them (one unit for bit 2, two in series for bit 1, four for bit 0). A channel above the arrays carries pd_p, pd_n and the six trim nodes on metal2. The bleeders sit above it as four halves, p and n over n and p, and the six trim switches to their right share one n-well.

R_S is to the right of the deep n-well: the low-range strip over the high-range strip, each beside a dummy. The tail sinks are below the deep n-well in the substrate, as four halves in the order p and n over n and p, with nbias on metal3 between them.

The floor divider is a pair of 0.35 um strips left of the vdd trunk. The floor cap (cap_mim_m3_1, 22 x 22 um) is placed to the left of the divider. Its top plate leaves over the cap's top edge on metal4 and lands on the floor riser, because the generator's bottom-plate tab runs down the cap's right edge on metal4. Its bottom plate reaches the vss bar through a metal3 tab below the cap.

## Wells

Magic extracts no well diodes, so the p-wells come out as the ports sp, sn and bsw (their ties), the deep n-well is on vdd, and the junctions are placed beside xpair in cells/wilstack.spice and in the two block testbenches. The sizes are the ones that `make layout` prints.

| Well | Net | Drawn | Diode |
| --- | --- | --- | --- |
| inp half and dummy, left | sp | 11.3 x 8.4 um | xdwsp |
| inn halves | sn | 17.6 x 8.4 um | xdwsn |
| inp half and dummy, right | sp | 11.3 x 8.4 um | xdwsp |
| floor, p side | sp | 13.5 x 7.4 um | xdwsp |
| floor, n side | sn | 13.5 x 7.4 um | xdwsn |
| range switch | bsw | 18.5 x 7.4 um | xdwbsw |
| deep n-well with its n-well ring | vdd to vss | 47.2 x 31.9 um | xdnwpair |

xdwsp takes the sum of its three p-wells (area 292 um², perimeter 121 um), xdwsn the sum of its two (249 um², 94 um), xdwbsw is 138 um² with a perimeter of 52 um, and xdnwpair is 1508 um² with a perimeter of 158 um.

## Verification

`signoff run signoff/wilstack_input_pair.toml`, run on 2026-12-23 after the range switch was narrowed and the followers got their source floors, passed every check (SIGNOFF PASS). DRC found no violation in the kit's KLayout deck or in Magic's full rules, LVS matched the schematic, and the extraction holds 1038 fF of wiring (wiring_fF). The bandwidth row on the extracted pair, with the other blocks on their schematics, reads as follows.

| Corner | Trim code | bw_high (MHz) |
| --- | --- | --- |
| tt | 4 | 962.9 |
| ss_cold | 6 | 809.8 |
| ss_hot | 6 | 772.5 |
| ff_cold | 2 | 1168.5 |
| ff_hot | 2 | 1094.6 |

The limit is at least 700 MHz. Most of the bandwidth lost to the drawing is on the drain nodes, measured on the first drawn version (400 um switch): pd_p carried 144 fF of wiring and pd_n 141 fF, of which about 55 fF each is coupling to its own side's source, mostly inside the input devices and floors where drain and source fingers alternate, 46 fF is to vdd, 12 fF to cmfb_gate and 10 fF between the two drains. The same ac testbench on the schematic, which holds no wire loads now, gave 1084.5 MHz at ss_hot.

With both drawn blocks extracted in the models configuration, the extraction lowers the gain at ss enough that the trim search picks code 7 there, and the high range reads 707.0 MHz at ss_hot. That meets the 700 MHz row at the highest trim code, with 1% to spare, and misses the 1000 MHz stretch row at ss_cold, ss_hot and tt. The drain wiring above is where a redraw would win bandwidth back. Those figures are from `signoff run signoff/wilstack.toml` on 2026-12-23.

## Faults found while drawing

The partial script gave LVS three faults, which are fixed.

- The tp0n track was placed 1.0 um above pd_p instead of above pd_n, so it overlapped pd_n and tp0p touched it. Both bit-0 switches then drained into pd_n, and the bit-0 strings ran from pd_n to pd_n and from pd_p to pd_n. The trim tracks now start from pd_n.
- The R_S low strip's bottom reached the sn trunk on metal2, while the trunk is on metal3 there. A via2 now joins them.
- The trim switches' guard rings joined each other on metal1 but reached vdd only through their n-well. A metal1 bar now ties them to the bleeders' ring, which the vdd trunk reaches.
