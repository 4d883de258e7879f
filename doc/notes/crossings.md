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
| trim code found at test | 9 | 4 | 4 | 10 | |
| gain, high range (dB) | 9.91 | 8.01 | 8.51 | 10.47 | 8 to 11 |
| gain, low range (dB) | 0.31 | -1.19 | -0.64 | 0.79 | -1.5 to 1.5 |
| bandwidth, high range (MHz) | 2136 | 2159 | 2145 | 2184 | at least 700 |
| bandwidth, low range (MHz) | 2438 | 2555 | 2809 | 1553 | at least 700 |
| peaking, high and low range (dB) | 0.14, 0.00 | 0.02, 0.02 | 0.12, 0.70 | 0.02, 0.02 | |
| common-mode loop phase margin (deg) | 71.7 | 78.3 | 77.6 | 72.9 | at least 45 |
| low-range compression at 1.2 Vpp (dB) | 0.04 | 0.19 | 0.33 | 0.39 | at most 1 |
| input pair, worst input device (V) | 1.76 | 1.73 | 1.75 | 1.68 | at most 1.8 |
| follower gain | 0.925 | 0.880 | 0.909 | 0.911 | |
| coupling corner (MHz) | 0.046 | 0.067 | 0.072 | 0.043 | |
| stack gain | 1.51 | 1.56 | 1.63 | 1.56 | at least 1.37 |
| stack P1dB on its own (Vpp) | 2.76 | 2.51 | 1.76 | 3.03 | |
| tail current (mA) | 27.2 | 27.5 | 27.6 | 27.2 | |

Every block works at every crossing and every row holds. The high range at ff_hot_low (fast devices, hot, at the low rails) reads 8.01 dB, 0.01 dB inside its limit, because the test trim, set at 27 °C and the nominal rails, leaves that crossing at the bottom of the gain spread. Both configurations simulate every leaf on its schematic. With the input pair and the output stack extracted, the same crossing reads 7.950 dB and fails (design review X3). The low range's HD3 at full scale reads -33.1 dBc at ff_rhigh and -36.0 dBc at ss_rlow, which is information only, because the HD3 row applies to the high range at 0.8 Vpp.

At the input common mode's limits, ss_cold gives 9.47 and 9.54 dB in the high range and 0.11 and 0.09 dB in the low range at 1.27 and 1.33 V, with the trim found at each (codes 9 and 10). The low range's full scale then compresses by 0.15 and 0.33 dB, with the pair keeping at least 0.19 V of drain to source.

The trim table at 27 °C, 1.8 V and 3.3 V is monotonic at ss, tt and ff in both ranges, with steps of 0.16 to 0.23 dB (7.74 to 10.63 dB at ss, 8.27 to 11.20 dB at tt and 8.74 to 11.65 dB at ff in the high range). `make crossings` checks both aims as rows of crossings/wilstack_corners.toml, and trim_step (largest step 0.232, 0.233 and 0.231 dB at ss_hot, tt and ff_cold) and trim_monotonic hold at all three.

## Failures met

The first run read 1.85 V on the common-mode loop's level shifters in the input pair's block testbench at ss_cold_high and ff_rhigh. The testbench still took their gate-body voltage against vss, while the level shifters have sat in their own p-wells with the body at the source since the first circuit, so it measured the sensed common mode against ground. The testbench now takes gate to source for both, and reads 1.37 and 1.27 V there.

## Runs

`make crossings` on the schematic on 2026-12-23 at commit 82db06d with the follower, output stack and bias block testbenches as they now stand (build/crossings). The crossing configurations list the leaves without layouts, so every block runs on its schematic there.
