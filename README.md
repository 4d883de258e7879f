# Wilstack

Wilstack is a two-range linear output driver for SKY130. It takes a differential signal from the 1.8 V core and drives a 100 Ω differential line, 50 Ω per side to a 3.3 V termination with 0.5 pF, at 1.2 Vpp differential with at least 700 MHz of bandwidth. The low range has 0 dB of gain and the high range 9.5 dB, with a 3-bit trim. Every transistor is a thin-oxide nfet_01v8 or pfet_01v8. Each output leg is a stack of two nfet_01v8 whose upper gate is biased from vddo and capacitively coupled from the output, so that the two devices share the drain swing and neither sees more than 1.8 V.

```
            vdd (1.62-1.98 V)                                    vddo (3.0-3.45 V)
  inp ─┐  ┌───────────────┐  ┌───────────┐  C_c  ┌──────────────────────┐  50 Ω ║ 0.5 pF
  inn ─┼─>│ input pair    │─>│ followers │──││──>│ output stack         │──> outp, outn
range ─┤  │ R_L/R_S, CMFB │  │ NMOS SF   │   │   │ 2 × nfet_01v8 a leg  │
 trim ─┘  └───────▲───────┘  └─────▲─────┘   │   └──────────▲───────────┘
                  │                │    R_b  │              │
  iref ─────>  bias tree: reference mirrors, single-device sinks, lower-gate replica
```

The input pair sets the range with a switched res_high_po degeneration, and a common-mode loop holds its outputs 0.42 V under vdd. NMOS followers buffer the pair and couple through cap_mim_m3_1 into the lower gates of the output stack, which take their DC level from a replica in the bias tree. The output stack's gain is the ratio of the 50 Ω loads to its own poly degeneration.

## Results at typical

These figures come from `make` on the schematic netlists at tt (27 °C, vdd 1.8 V, vddo 3.3 V, with the stress rows at vdd 1.98 V and vddo 3.45 V), run on 2026-12-22 with signoff 1.6c and ngspice 45. The table is signoff's spec/table.md of that run. No block is drawn yet, so every figure is from the schematic with estimated wire loads.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential gain, low range (transistors) | at least -1.5, at most 1.5 | 0.56605 | dB | tt | 0.56605 | 0.56605 | met on the schematic |
| Differential gain, high range (transistors) | at least 8, at most 11 | 9.7848 | dB | tt | 9.7848 | 9.7848 | met on the schematic |
| -3 dB bandwidth, low range (transistors) | at least 700 | 3064.8 | MHz | tt | 3064.8 | 3064.8 | met on the schematic |
| -3 dB bandwidth, high range (transistors) | at least 700 | 1174.5 | MHz | tt | 1174.5 | 1174.5 | met on the schematic |
| -3 dB bandwidth, low range, stretch (transistors) | at least 1000 | 3064.8 | MHz | tt | 3064.8 | 3064.8 | met on the schematic (stretch) |
| -3 dB bandwidth, high range, stretch (transistors) | at least 1000 | 1174.5 | MHz | tt | 1174.5 | 1174.5 | met on the schematic (stretch) |
| Worst MOS terminal voltage, 1.2 Vpp 500 MHz sine, both ranges (transistors) | at most 1.8 | 1.6159 | V | tt vdd=1.98 vddo=3.45 | 1.6159 | 1.6159 | met on the schematic |
| Worst junction reverse bias over the supply, 1.2 Vpp 500 MHz sine (transistors) | at most 1 | 1 |  | tt vdd=1.98 vddo=3.45 | 1 | 1 | met on the schematic |
| Worst MOS terminal voltage, PRBS7 at 1.25 Gb/s and 1.2 Vpp, both ranges (transistors) | at most 1.8 | 1.6165 | V | tt vdd=1.98 vddo=3.45 | 1.6165 | 1.6165 | met on the schematic |
| Worst junction reverse bias over the supply, PRBS7 (transistors) | at most 1 | 1 |  | tt vdd=1.98 vddo=3.45 | 1 | 1 | met on the schematic |
| Worst MOS terminal voltage, input 6 dB past compression, both ranges (transistors) | at most 1.8 | 1.7465 | V | tt vdd=1.98 vddo=3.45 | 1.7465 | 1.7465 | met on the schematic |
| Worst junction reverse bias over the supply, input 6 dB past compression (transistors) | at most 1 | 1 |  | tt vdd=1.98 vddo=3.45 | 1 | 1 | met on the schematic |
| Output 1 dB compression, differential, 200 MHz, high range (transistors) | at least 1.2 | 1.5364 | Vpp | tt | 1.5364 | 1.5364 | met on the schematic |
| HD3 at 0.8 Vpp differential out, 100 MHz, high range (transistors) | at most -35 | -45.629 | dBc | tt | -45.629 | -45.629 | met on the schematic |
| Total power from both rails, high range (transistors) | at most 160 | 103.26 | mW | tt temp=27 vdd=1.8 vddo=3.3 | 103.26 | 103.26 | met on the schematic |
| PRBS7 at 1.25 Gb/s reproduced bit for bit in both ranges (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| PRBS7 eye height at the eye centre, share of the swing (transistors) | at least 70 | 98.37 | % | tt | 98.37 | 98.37 | met on the schematic |
| Phase margin of the input pair's common-mode loop (transistors) | at least 45 | 72.788 | deg | tt | 72.788 | 72.788 | met on the schematic |
| Worst MOS terminal voltage over vdd alone in 10 us and iref absent (transistors) | at most 1.8 | 1.98 | V | tt vdd=1.98 vddo=3.45 | 1.98 | 1.98 | missed on the schematic |
| Worst MOS terminal voltage over vddo alone in 10 us (transistors) | at most 1.8 |  | V |  |  |  | not measured |
| Low-range compression at 1.2 Vpp in, 100 MHz, ff_hot at vdd 1.62 V (transistors) | at most 1 | 0.3984 | dB | tt vdd=1.62 | 0.3984 | 0.3984 | met on the schematic |
| Low-range compression at 1.2 Vpp in, 100 MHz, ss_cold at vdd 1.98 V (transistors) | at most 1 | 0.46385 | dB | tt vdd=1.98 | 0.46385 | 0.46385 | met on the schematic |

The two last rows hold the low range at full scale at the supplies of their corners (vdd 1.62 V and 1.98 V), here run at tt. The whole `signoff run` over the five corners ends SIGNOFF OPEN, with the misses listed below.

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| inp, inn | input | vdd | differential input, common mode 1.30 V, from 50 Ω per side |
| outp, outn | output | vddo | open-drain outputs, 50 Ω per side to vddo with 0.5 pF |
| range | input | vdd | 1 selects the high range (9.5 dB), 0 the low range (0 dB) |
| trim2, trim1, trim0 | input | vdd | gain trim code, static, set at test |
| iref | input | vdd | 100 µA reference current, sourced into the pin |
| vdd | supply | | core rail, 1.62 to 1.98 V, ramped in no less than 10 µs |
| vddo | supply | | output and termination rail, 3.0 to 3.45 V |
| vss | ground | | |

The cells are cells/wilstack.spice (top level) and its four leaves: wilstack_input_pair, wilstack_follower, wilstack_output_stack and wilstack_bias. The driver has no clocked logic.

## Commands

| Command | What it does |
|---|---|
| `make` | runs every testbench at tt through `signoff sim` and prints the results table |
| `make test` | runs `signoff run` on every configuration in signoff/, then the pytest cases, fails on SIGNOFF FAIL or ERROR, and prints signoff/pending |

`make test` is what CI runs (.ci/run). The whole of CI (.ci/run from a clean clone with an empty HOME) took 3 min 13 s on this machine's two cores. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: runs the testbenches at every corner and judges each row of the specification; its last line decides |
| ngspice 45 | every testbench |
| SKY130 (sky130A under $PDK_ROOT) | device models |
| Python 3 with pytest | the peak-stress scan, the PRBS check and their tests |
| tclsh | writes the PRBS7 source (scripts/prbs7.tcl) |
| make | drives it all |

The testbenches zero the series resistance of the kit's well diodes after each reset, because ngspice turns the card's value into a conductance near 1e13 S that stalls every transient. The design note on well diodes in doc/notes gives the detail.

## Not met yet

signoff/pending lists every row that misses at some corner, with its figure and reason, and every part not built yet. In short:

- The gain rows miss at ff_cold (2.04 dB low range, 11.61 dB high range), because the output stage's gain follows the poly resistance. The trim search that sets the code per corner is not built.
- stress_over reads 1.837 V at ss_cold on a follower just after the range toggles under overdrive.
- With iref absent, drains rise to vdd over gates at vss and the worst device sees 1.98 V. The vddo ramp with vdd absent stops on 'timestep too small' and has no figure.
- The Verilog-A model and its two rows, the trim search, the crossing runs, the layouts of the output stack and input pair, the planted faults and the datasheet are not built.

The design review of the plan and its coverage is in doc/design_review.rst, and the design notes in doc/notes.
