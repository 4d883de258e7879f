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
| trim code found at test | 6 | 1 | 2 | 5 | |
| gain, high range (dB) | 10.04 | 8.58 | 9.16 | 10.23 | 8 to 11 |
| gain, low range (dB) | 0.65 | -0.95 | -0.21 | 0.60 | -1.5 to 1.5 |
| bandwidth, high range (MHz) | 1028 | 1345 | 1372 | 1031 | at least 700 |
| bandwidth, low range (MHz) | 3486 | 3957 | 3863 | 3698 | at least 700 |
| common-mode loop phase margin (deg) | 70.1 | 77.1 | 76.3 | 71.5 | at least 45 |
| low-range compression at 1.2 Vpp (dB) | 0.07 | 0.45 | 0.55 | 0.34 | at most 1 |
| input pair, worst input device (V) | 1.76 | 1.69 | 1.71 | 1.68 | at most 1.8 |
| follower gain | 0.919 | 0.874 | 0.902 | 0.904 | |
| coupling corner (MHz) | 0.31 | 0.45 | 0.48 | 0.29 | at most 0.5 |
| stack gain | 1.37 | 1.45 | 1.50 | 1.44 | at least 1.37 |
| stack P1dB on its own (Vpp) | 2.66 | 2.55 | 2.23 | 2.67 | |
| tail current (mA) | 24.0 | 24.2 | 24.4 | 24.0 | |

Every block works at every crossing and every row holds. The stack's gain reaches its lower bound of 1.37 at ss_cold_high. The low range's HD3 at full scale reads -31.4 dBc at ff_rhigh and -33.9 dBc at ss_rlow, which is information only, because the HD3 row applies to the high range at 0.8 Vpp.

At the input common mode's limits, ss_cold gives 10.08 and 9.99 dB in the high range and 0.76 and 0.55 dB in the low range at 1.27 and 1.33 V, with the trim found at each. The low range's full scale then compresses by 0.03 and 0.20 dB, with the pair keeping at least 0.18 V of drain to source.

The trim table at 27 °C, 1.8 V and 3.3 V is monotonic at ss, tt and ff, with steps from 0.24 to 0.30 dB in the high range (8.06 to 9.94 dB at ss, 8.72 to 10.62 dB at tt, 9.37 to 11.23 dB at ff).

## Failures met

The first run read 1.85 V on the common-mode loop's level shifters in the input pair's block testbench at ss_cold_high and ff_rhigh. The testbench still took their gate-body voltage against vss, while the level shifters have sat in their own p-wells with the body at the source since the first circuit, so it measured the sensed common mode against ground. The testbench now takes gate to source for both, and reads 1.37 and 1.27 V there.

## Runs

`make crossings` on the schematic on 2026-12-22 (build/crossings), with the input pair's block testbench run again after its fix.
