# Long PRBS eyes

The transistor testbenches check 127 bits of PRBS7, which is too short to show how the driver's coupling networks wander under long runs of equal bits. The long eyes run 32767 bits of PRBS15 and PRBS31 through the Verilog-A model instead, fitted to the transistors at each corner, where one run takes about a minute. The model sits in the same fixture as the transistor testbenches (benches/fixture.inc, 50 ohm source, 50 ohm and 0.5 pF per side to vddo), and it carries each block's gain, pole pair and zero, the coupling high-pass, the limiters of the pair and the stack, and the open-drain output sinks.

`make eyes` builds the model and the sources, fits the model at tt, ss_hot and ff_cold with the model bench, and then runs both patterns in both ranges at each corner. It is not part of CI.

## What runs

| Pattern | Polynomial | Bits |
|---|---|---|
| PRBS15 | x^15 + x^14 + 1 | 32767, one whole period |
| PRBS31 | x^31 + x^28 + 1 | the first 32767 of the sequence |

Both registers start from all ones. The bits go out at 1.25 Gb/s with 100 ps linear edges, and the source starts at 0 V and takes its first bit in one edge, as the PRBS7 source does. scripts/prbs.tcl writes them into build/eyes/sources at make time, because they are about 0.5 MB each, and they are never committed. The same generator writes benches/prbs7.inc through scripts/prbs7.tcl, and a pytest case checks that the committed file comes out unchanged.

| Range | Source amplitude (differential) | Output aim |
|---|---|---|
| low | 1.2 Vpp | 1.2 Vpp |
| high | 0.40 Vpp | 1.2 Vpp |

| Corner | vdd | vddo |
|---|---|---|
| tt | 1.8 V | 3.3 V |
| ss_hot | 1.62 V | 3.0 V |
| ff_cold | 1.98 V | 3.45 V |

Process and temperature enter through the fitted card of each corner (build/eyes/fit/spec/model/<corner>/wilstack_fit.mod).

scripts/long_eyes.py fills benches/model/eye_model.sp into its own folder for every run, build/eyes/<pattern>_<range>_<corner>, with a copy of the corner's card and a .spiceinit that holds ngspice to one thread. The transient uses a fixed 10 ps step with `.options interp`, saves the ports only and stops six bits after the last one. It writes eye.txt with time, differential input and differential output, about 128 MB a run and 1.5 GB for all twelve. Against a 2 ps step on the ff_cold card, the 10 ps step moves the waveform by at most 3 mV and the eye figures by at most 0.2 mV and 0.1 ps.

## Measurement

scripts/eye.py measures each waveform. The sent bits are the sign of the input at each bit centre, and they must equal the `* bits:` lines of the source. The output's crossings of 0 V after the first 64 bits are folded into one unit interval, and the middle of the widest gap between them is the first guess of the eye centre. The whole-bit latency on top of it is the one at which the decisions match the sent bits best.

| Figure | Definition |
|---|---|
| eye width | span around the centre in which every checked bit lies on its own side of 0 V, on a 2 ps grid with the edges interpolated |
| eye centre | middle of that span |
| eye height | lowest one minus highest zero at the eye centre |
| swing | mean one minus mean zero at the eye centre |
| bit errors | bits whose output at the eye centre lies on the wrong side of 0 V |

A closed eye has zero width, and its height is taken at the first guess of the centre. A closed eye is a result and is reported in the table. A waveform that cannot be measured ends the run as not run, and `make eyes` then ends with status 1. That covers a missing or unreadable file, a value that is not finite, time that does not increase, an input that differs from the source's bits, an output that never crosses 0 V and an inverted output. tests/test_eye.py holds the cases, with waveforms of known height, width and latency.

To plot an eye, import scripts/eye.py and call `fold_file`, which returns the offsets from the eye centre (-1 to +1 UI), one trace a bit and the measured figures.

```python
import eye
offsets, traces, measured = eye.fold_file("build/eyes/prbs15_high_tt/eye.txt",
                                          "build/eyes/sources/prbs15.inc")
```

## Running

Run everything, including the fit:

```
make eyes
```

To reuse the fit of an earlier run and only run the eyes, give its output folder:

```
make eyes EYES_FIT=build/eyes/fit
```

EYES_JOBS sets how many runs go at once (three by default). The target prints the table and writes build/eyes/eyes.csv and build/eyes/eyes.md. You can measure one waveform on its own with

```
python3 scripts/eye.py build/eyes/prbs15_low_tt/eye.txt --bits build/eyes/sources/prbs15.inc
```

## Results

Every eye is open, and none of the twelve runs has a bit error in 32703 checked bits.

| Pattern | Range | Corner | Bit errors | Height (mV) | Height (% of swing) | Swing (mV) | Width (ps) | Width (UI) |
|---|---|---|---|---|---|---|---|---|
| PRBS15 | low | tt | 0 | 1136.5 | 95.0 | 1196.0 | 792.9 | 0.991 |
| PRBS15 | low | ss_hot | 0 | 1051.1 | 95.8 | 1097.3 | 792.0 | 0.990 |
| PRBS15 | low | ff_cold | 0 | 1147.5 | 93.4 | 1229.2 | 792.2 | 0.990 |
| PRBS15 | high | tt | 0 | 1073.0 | 95.1 | 1128.1 | 789.2 | 0.987 |
| PRBS15 | high | ss_hot | 0 | 964.8 | 95.6 | 1008.9 | 789.9 | 0.987 |
| PRBS15 | high | ff_cold | 0 | 1219.1 | 95.7 | 1273.6 | 790.4 | 0.988 |
| PRBS31 | low | tt | 0 | 1143.5 | 95.7 | 1194.5 | 793.0 | 0.991 |
| PRBS31 | low | ss_hot | 0 | 1056.0 | 96.3 | 1096.3 | 791.9 | 0.990 |
| PRBS31 | low | ff_cold | 0 | 1155.7 | 94.2 | 1226.7 | 792.4 | 0.990 |
| PRBS31 | high | tt | 0 | 1077.5 | 95.4 | 1129.5 | 789.3 | 0.987 |
| PRBS31 | high | ss_hot | 0 | 968.0 | 95.8 | 1010.4 | 789.6 | 0.987 |
| PRBS31 | high | ff_cold | 0 | 1227.1 | 96.3 | 1273.7 | 790.6 | 0.988 |

The fit takes its parameters from runs of the input pair, the followers and the output stack alone (design note on the model), and its coupling corner lies at 43 kHz (ss_hot) to 71 kHz (ff_cold), about six times lower than the 0.29 to 0.47 MHz of the earlier fits to the whole driver, which these eyes were first run on. Baseline wander through that corner is still most of the closure, and it leaves 93.4 to 96.3% of the swing open, against 82.5 to 91.9% in that first run. Every eye is about 0.99 UI wide, and the high range's smallest eye is at ss_hot (965 mV, 0.987 UI). The swing reaches about 1.1 to 1.27 Vpp, where the limiters that stand for the pair's and the stack's compression begin to act.

The PRBS31 record reads slightly more open than PRBS15, although it holds a run of 28 equal bits against 15. Its first 32767 bits are not the sequence's worst stretch, and a whole period of 2^31 - 1 bits is far beyond a transient, so a later stretch of PRBS31 can close the eye further than this table shows.

The model has no noise, no random jitter and no supply impedance, so these widths hold deterministic jitter only. Its shape error against the transistors, up to twice the bandwidth, is 0.008 to 0.025 dB in the low range and 0.015 to 0.034 dB in the high range at these three corners.

## Failures met

The model bench's fit stopped at ff_cold with "no pole pair with Q 0.2 reaches 3981 MHz". There the low range reaches 3981 MHz, beyond its own load pole at 3885 MHz (50 ohm against 0.5 pF and the fitted 344 fF of the sinks), which only a peaked pole pair can do. The fit ended at the first Q of its search (0.2) instead of skipping it, and its bracket for the natural frequency ended at 50 times the target, where the bandwidth of a peaked pair has fallen back to the load pole. scripts/model_fit.py now leaves out a Q that cannot reach the target and brackets the lowest natural frequency that does. ff_cold then fits with Q 0.84 at 5.41 GHz in the low range and a shape error of 0.70 dB, and tt and ss_hot fit exactly as before. A pytest case fits a response past its load pole.

The first eye check chose the latency that decided the most bits right. On an inverted output no latency matches, so it settled on a wrong latency with half the bits in error and reported a closed eye instead of failing. This showed on a trial with the model's default card, whose polarity is opposite to the fitted one. The latency is now chosen by the best match either way, and an inverted match fails the check.

## Runs

The figures are from `make eyes EYES_FIT=<CI's output folder> EYES_JOBS=3` on 2026-12-23 at commit 4ad2634, with the cards that the model bench fitted in CI's run of commit f20ad69. One run of 32773 bits took 65 to 76 s with three at a time, about 5 min for the twelve. The first run, at commit aefa2ec with the cards of the model fitted to the whole driver in CI's run of commit 894633b, took 8 min on two cores. Each eye.txt is about 144 MB, since the runs now take the model bench's start-up file with ten digits.

An earlier `make eyes` of the same day at commit 5008b3d fitted its own cards, before the ac testbench's supply fix (design note on testbench faults), so its transistors at ss_hot and ff_cold ran at 1.8 V and 3.3 V. It gave the same figures at tt. At ss_hot and ff_cold its heights differed by up to 51 mV and its widths by at most 0.001 UI. The earliest fit of that day, before the fix to the model fit, wrote cards for tt and ss_hot only and ended with status 1 at ff_cold.
