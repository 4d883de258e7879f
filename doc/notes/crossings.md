# Crossings

The five corners pair slow devices with high-resistance passives, cold with the low rail and hot with the high one. The specification's ranges allow other combinations, and `make crossings` runs each block's shortest testbench once at four of them, plus the input common-mode window and the trim table. It runs `signoff sim` on configurations under crossings/, outside signoff/, so CI does not run them.

| Crossing | Process | Passives | Temperature | vdd | vddo |
|---|---|---|---|---|---|
| ss_cold_high | ss | high | -20 °C | 1.98 V | 3.45 V |
| ff_hot_low | ff | low | 85 °C | 1.62 V | 3.0 V |
| ss_rlow | ss | low | 85 °C | 1.62 V | 3.0 V |
| ff_rhigh | ff | high | -20 °C | 1.98 V | 3.45 V |

## Results

| Figure | ss_cold_high | ff_hot_low | ss_rlow | ff_rhigh | Limit |
|---|---|---|---|---|---|
| trim code found at test | 6 | 1 | 2 | 6 | |
| gain, high range (dB) | 9.93 | 8.43 | 8.99 | 10.46 | 8 to 11 |
| gain, low range (dB) | 0.29 | -1.10 | -0.46 | 0.69 | -1.5 to 1.5 |
| bandwidth, high range (MHz) | 1115 | 1431 | 1480 | 1075 | at least 700 |
| bandwidth, low range (MHz) | 3558 | 3731 | 3897 | 3365 | at least 700 |
| common-mode loop phase margin (deg) | 70.2 | 77.1 | 76.4 | 71.5 | at least 45 |
| low-range compression at 1.2 Vpp (dB) | 0.04 | 0.47 | 0.54 | 0.33 | at most 1 |
| input pair, worst input device (V) | 1.75 | 1.68 | 1.69 | 1.68 | at most 1.8 |
| follower gain | 0.919 | 0.875 | 0.903 | 0.905 | |
| coupling corner (MHz) | 0.31 | 0.45 | 0.48 | 0.29 | at most 0.5 |
| stack gain | 1.37 | 1.45 | 1.50 | 1.44 | at least 1.37 |
| stack P1dB on its own (Vpp) | 2.66 | 2.54 | 2.23 | 2.67 | |
| tail current (mA) | 24.0 | 24.2 | 24.4 | 24.0 | |

Every block works at every crossing and every row holds. The stack's gain reaches its lower bound of 1.37 at ss_cold_high. The low range's HD3 at full scale reads -32.4 dBc at ff_rhigh and -34.2 dBc at ss_rlow, which is information only, because the HD3 row applies to the high range at 0.8 Vpp.

At the input common mode's limits, ss_cold gives 9.99 and 9.87 dB in the high range and 0.41 and 0.19 dB in the low range at 1.27 and 1.33 V, with the trim found at each (code 6). That is 1.9 dB/V in the high range and 3.7 dB/V in the low range. The low range's full scale then compresses by -0.04 and 0.15 dB, with the pair keeping at least 0.19 V of drain to source.

The trim table at 27 °C, 1.8 V and 3.3 V is monotonic at ss, tt and ff. In the high range the steps are 0.24 to 0.30 dB (7.94 to 9.82 dB at ss, 8.61 to 10.51 dB at tt, 9.25 to 11.12 dB at ff). In the low range they are 0.25 to 0.31 dB. `make crossings` checks both aims as rows of crossings/wilstack_corners.toml: trim_monotonic holds at all three, and trim_step misses at all three in the low range (0.309 dB at tt and ss_hot, 0.303 dB at ff_cold), so the target ends with status 1 after running every case. The miss stands in signoff/pending.

## Failures met

The first run read 1.85 V on the common-mode loop's level shifters in the input pair's block testbench at ss_cold_high and ff_rhigh. The testbench still took their gate-body voltage against vss, while the level shifters have sat in their own p-wells with the body at the source since the first circuit, so it measured the sensed common mode against ground. The testbench now takes gate to source for both, and reads 1.37 and 1.27 V there.

## Runs

`make crossings` on the schematic on 2026-12-23 (build/crossings; the trim rows from its second run that day), after the range switch, the follower source floors and the stack's tail bleed went in. The crossing configurations list the leaves without layouts, so every block runs on its schematic there.
