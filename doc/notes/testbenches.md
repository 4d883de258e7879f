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
