# Output stack layout

layout/wilstack_output_stack.tcl draws the stack in Magic from the kit's device generators. `make layout` writes build/layout/wilstack_output_stack.gds, and the script prints each well's size and Magic's own DRC count as it ends.

![Output stack layout](../layout_output_stack.png)

## Floorplan

The deep n-well, tied to vddo by an n-tap ring, holds three isolated p-wells. The lower p-well carries the lower pair as A B B A (xlp, xln, xln, xlp), each half 18 fingers, with the body at the tail. Each upper device sits above in a p-well of its own, tied to its source (mid_p, mid_n) through its guard ring. The upper drains rise on metal2 to the output ports at the top edge.

Under the lower row a metal3 channel carries tail, src_p, src_n, lg_p and lg_n across the core. The degeneration sits below it as four rows of 5.73 x 1.5 um strips in the order p n n p, so both legs share the centroid, and the tail sink follows as two mirrored halves with their sources in the middle. The vss and keeper trunks run under the sink from wing to wing, and the tail bleed (eight 0.35 um strips, about 50 kohm) hangs under them, tied up to the right sink's drain bus and to the vss trunk.

Each wing holds one leg's output cap (9 x 9 um) and gate cap (22 x 22 um), its upper-gate divider and its keeper chain. The gate cap's bottom plate is tied to vss at the wing's outer edge.

## Wells

Magic extracts no well diodes, so the p-wells and the deep n-well are ports, and their diodes sit in cells/wilstack.spice with the drawn sizes.

| Well | Net | Size (um) | Area (um²) | Perimeter (um) |
|---|---|---|---|---|
| lower p-well | tail | 56.2 x 12.8 | 718 | 138 |
| upper p-well, p side | mid_p | 19.6 x 12.8 | 251 | 65 |
| upper p-well, n side | mid_n | 19.6 x 12.8 | 251 | 65 |
| deep n-well with its n-well ring | vddo | 61.0 x 35.1 | 2144 | 192 |

## Results

| Check | Result |
|---|---|
| drc | pass, zero errors in the kit's KLayout deck and in Magic's full rules |
| lvs | pass |
| area | 18293 um² |
| extracted wiring | 1612 fF in all, about 99 fF on each output and 227 fF on each mid node |
| stress_sine_mos on the extracted stack | 1.615 to 1.645 V over the five corners, worst at ss_cold (limit 1.8 V) |
| planted fault (p-side upper p-well untied) | caught by lvs |

These are from `signoff run signoff/wilstack_output_stack.toml -j 2` on 2026-12-22, which ended SIGNOFF PASS. The per-net capacitances were summed from that run's extracted netlist. With the extracted stack in the models configuration, `signoff sim signoff/wilstack.toml ac --corner tt` read 9.71 dB in the high range at trim code 4 and 1168 MHz of high-range bandwidth, against 9.49 dB at code 3 and 1186 MHz on the schematic.

