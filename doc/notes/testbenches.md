# Testbench faults

## PRBS source starting on a bit

The PRBS7 source started on its first bit at t = 0, so the operating point already saw a differential input. The coupling networks into the lower gates, at a 0.35 ms time constant, charged to that bit and kept the whole record offset by about 0.5 V, which gave 10 bit errors in the low range despite a 90% eye. The source now starts at 0 V and takes its first bit within one edge.

## Sine amplitude

The sine benches drove each side with half the `amp` parameter, which gave a differential swing of twice `amp`. stress_sine therefore drove 2.4 Vpp into the low range instead of 1.2 Vpp. Every sine now drives each side with a quarter of `amp`, so `amp` is the differential peak-to-peak voltage at the source in every bench.

## ngspice variable `scale`

The overdrive search kept the range's full scale in a control variable named `scale`. With the kit's models loaded, ngspice already holds `scale` at 1e-6, so every level was a millionth of its intended value and neither range ever compressed. The variable is now `fullscale`.

## Pins and reference current during sequencing

The range and trim pins were driven at the corner's vdd even while the vdd rail was ramped from 0 V, and the reference current flowed into iref with no compliance, which drove iref to 99 V with vdd absent. The pins now follow the vdd rail, as the logic that sets them would. The reference is a mirror on vdd that loses its current as iref comes within 0.3 V of vdd.

An expression in braces inside a B-source is not bracketed when ngspice substitutes it, so `v(vdd)*{trim-2*floor(trim/2)}` drove trim0 at 7.9 V. The pin levels are now plain parameters.

The offset, bit errors and pin voltage are from function and stress_over runs at tt through the block runner that `signoff sim` has since replaced, on the schematic, on 2026-12-22.

## Corner supplies after the trim search

The trim search ran at 1.8 V and 3.3 V and then set the supplies back from the vectors vdd_corner and vddo_corner, which `.csparam` makes from the corner's vdd and vddo. Every reset evaluates `.csparam` again, so by then both vectors held the test supplies, and the ac testbench measured the slow and fast corners at their own process and temperature but at 1.8 V and 3.3 V. The model bench showed it: its transient at 200 MHz, which never ran the search, read 0.55 to 0.58 dB less gain than its AC run in the high range at ss_cold and ss_hot, and 0.2 dB more at ff_cold and ff_hot, while tt agreed to 0.002 dB. A deck at ss_hot that set the supplies by hand gave the transient's gain at 1.62 V and 3.0 V and the AC run's at 1.8 V and 3.3 V. The search now keeps the corner's supplies in control variables, which a reset leaves alone, and the search ends with an operating point that stops the run (quit 1) unless vdd and vddo are back within 1 mV of the corner's. The model bench checks the supplies of its operating points the same way. With the fix undone in a scratch copy, ac at ss_hot stopped at that check. At the corners' own supplies the high range reads 8.68 dB at ss_hot and 10.74 dB at ff_cold, and bw_high 707.8 MHz at ss_hot, so every row still holds (`signoff sim` of ac at the four corners, 2026-12-23).

## Trim code of the sine and PRBS testbenches

p1db, hd3, power, function, eye and fullscale_low ran at the fixture's default code, 011, where a trimmed part runs at the code found at test (111 at ss, 010 at ff). Each now includes the trim search, as the ac testbench does, and runs at the code it finds. With the test code, p1db reads 1.238 Vpp at ss_hot against 1.289 Vpp at 011, and every row still holds at the four corners. The stability testbench stays at 011, because it breaks the common-mode loop, which the search needs closed. The stress testbenches run codes 000 and 111, the ends of the table.

## Shorter runs

CI's testbenches took about 11,200 s in the models configuration alone. The figures are now kept with less work:

- The trim search settles the code one bit at a time from trim3 down, since the table rises with the code, and then compares the code with the one above it: six AC points in place of sixteen.
- p1db and the compression search of stress_over keep their level grids but start near the compression point and step only until the 1 dB point is bracketed, then interpolate between the same two levels as the full sweep: three to five transients in place of up to fourteen.
- The overdrive runs of stress_over toggle the range at 15 ns and stop at 35 ns, in place of 25 and 50 ns. A shorter lead-in raised the peak at the toggle by 3.7 mV at ff_cold, so it was kept at 15 ns.
- The model bench's high range reuses the operating point that the trim search leaves, and every transient caps its time step at what its waveform needs (20 ps for the 200 MHz and PRBS records, 10 ps for fullscale_low, 20 ns for the sequencing ramps).

On the schematics at tt, p1db runs four times faster, stress_over 2.8 times and the model bench 1.9 times, and every figure stays within 0.3% (5 mV for stress) at tt, ss_hot and ff_cold. The 15 to 30 ns measuring window stays, because near compression at ff_cold the gain still falls by 0.01 to 0.02 dB a period there, and a 10 to 15 ns window moved p1db by 1.8%. The three configurations' testbenches then took about 4,260 s in CI's run of commit 82db06d.
