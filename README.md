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

The input pair sets the range with a switched res_high_po degeneration, and a common-mode loop holds its outputs 0.42 V under vdd. NMOS followers buffer the pair and couple through cap_mim_m3_1 into the lower gates of the output stack, which take their DC level from a replica in the bias tree. The output stack's gain is 100 Ω over (1 + η)R_D + 2/gm, where R_D is its poly degeneration and 2/gm is about 30% of the denominator, so it follows both the poly's absolute value against the external line and the lower devices' gm. The trim code, found at test at 27 °C, 1.8 V and 3.3 V, takes out the process part of both.

RESULTS_SECTION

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

The cells are cells/wilstack.spice (top level) and its five leaves: wilstack_input_pair, wilstack_cm_loop, wilstack_follower, wilstack_output_stack and wilstack_bias. The output stack and the input pair are drawn (layout/, built by `make layout` under build/layout), and every row runs on their extracted netlists. The driver has no clocked logic.

![Output stack layout](doc/layout_output_stack.png)

![Input pair layout](doc/layout_input_pair.png)

## Commands

| Command | What it does |
|---|---|
| `make` | draws the layouts, runs every testbench at tt through `signoff sim` and prints the results table |
| `make layout` | draws the output stack and the input pair with Magic into build/layout |
| `make test` | draws the layouts, runs `signoff run` on every configuration in signoff/, then the pytest cases, fails on SIGNOFF FAIL or ERROR, and prints signoff/pending |
| `make crossings` | runs the block testbenches at the crossings, the input common-mode limits and the trim table through `signoff sim` on crossings/ (outside CI) |

`make test` is what CI runs (.ci/run). CI_TIME_SENTENCE Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: runs the testbenches at every corner and judges each row of the specification; its last line decides |
| ngspice 45 | every testbench |
| SKY130 (sky130A under $PDK_ROOT) | device models |
| Magic, Netgen and KLayout | the layouts, and signoff's DRC, LVS and extraction |
| Python 3 with pytest | the peak-stress scan, the PRBS check, the results table and their tests |
| $PYTHON_EXE (Python with KLayout's module) | the layout pictures (scripts/layout_png.py) |
| tclsh | writes the PRBS7 source (scripts/prbs7.tcl) |
| make | drives it all |

The testbenches zero the series resistance of the kit's well diodes after each reset, because ngspice turns the card's value into a conductance near 1e13 S that stalls every transient. The design note on well diodes in doc/notes gives the detail.

## Not met yet

signoff/pending lists every row that misses at some corner, with its figure and reason, and every part not built yet. In short:

NOT_MET_LIST

The design review of the plan and its coverage is in doc/design_review.rst, and the design notes in doc/notes.
