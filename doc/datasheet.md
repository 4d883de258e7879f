# Wilstack datasheet

Wilstack is a two-range linear output driver for SKY130. It takes a differential signal from the 1.8 V core and drives a 100 Ω differential line, terminated 50 Ω a side to a 3.0 to 3.45 V rail with 0.5 pF, at 1.2 Vpp differential and at least 700 MHz of bandwidth. The low range has 0 dB of gain and the high range 9.5 dB, each within 1.5 dB after a 3-bit trim set once at test. Every transistor is a thin-oxide nfet_01v8 or pfet_01v8. Each output leg is a stack of two nfet_01v8 whose upper gate is biased from vddo and capacitively coupled from the output, so that the two devices share the drain swing and neither sees more than 1.8 V.

## Block diagram

```
            vdd (1.62-1.98 V)                                    vddo (3.0-3.45 V)
  inp ─┐  ┌───────────────┐  ┌───────────┐  C_c  ┌──────────────────────┐  50 Ω ║ 0.5 pF
  inn ─┼─>│ input pair    │─>│ followers │──││──>│ output stack         │──> outp, outn
range ─┤  │ R_L/R_S, CMFB │  │ NMOS SF   │   │   │ 2 × nfet_01v8 a leg  │
 trim ─┘  └───────▲───────┘  └─────▲─────┘   │   └──────────▲───────────┘
                  │                │    R_b  │              │
  iref ─────>  bias tree: reference mirrors, single-device sinks, lower-gate replica
```

The input pair sets the range with a switched res_high_po degeneration, and a common-mode loop holds its outputs 0.42 V under vdd. NMOS followers buffer the pair and couple through cap_mim_m3_1 into the lower gates of the output stack, with a coupling corner near 0.37 MHz. The lower gates take their DC level from a replica in the bias tree. The output legs are open-drain current sinks, so the line's termination sets the output common mode.

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| inp, inn | input | vdd | differential input, common mode 1.30 V ± 0.03 V, from 50 Ω a side |
| outp, outn | output | vddo | open-drain outputs, 50 Ω a side to vddo with 0.5 pF |
| range | input | vdd | 1 selects the high range (9.5 dB), 0 the low range (0 dB) |
| trim2, trim1, trim0 | input | vdd | gain trim code, static, set at test |
| iref | input | vdd | 100 µA reference current, sourced into the pin |
| vdd | supply | | core rail |
| vddo | supply | | output and termination rail |
| vss | ground | | |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdd | 1.62 | 1.8 | 1.98 | V |
| vddo | 3.0 | 3.3 | 3.45 | V |
| Temperature | -20 | 27 | 85 | °C |
| Input common mode | 1.27 | 1.30 | 1.33 | V |
| Input swing, low range | | 1.2 | | Vpp differential |
| Input swing, high range | | 0.40 | | Vpp differential |
| Line | | 50 Ω a side to vddo, 0.5 pF | | |
| iref | | 100 | | µA |
| vdd ramp time | 10 | | | µs |

## Characteristics at the five corners

RESULTS_TABLE

## Gain and bandwidth

![Gain against frequency](gain_frequency.png)

The low range peaks by about 2 dB near 1 GHz before it falls, and its -3 dB point lies near 3 GHz at every corner. The high range falls as one pole from about 1 GHz. Its bandwidth is lowest at ss_hot, where the trim sets the highest code, and that corner sets the 700 MHz limit. The dashed lines are the model, fitted at each corner as the section on the model describes. The rise below 1 MHz is the coupling corner into the output stack, so the driver passes no DC.

## Output compression

![Output against input at 200 MHz](compression.png)

The high range reaches 1 dB of compression at 200 MHz at 1.29 Vpp out or more at every corner (1.54 Vpp at tt). The low range stays within 0.5 dB up to its full scale of 1.2 Vpp. The dashed lines are the model's tanh compression, fitted to the same steps.

## Eyes

![PRBS7 eye on the transistors](eye_prbs7.png)

At 1.25 Gb/s the PRBS7 pattern passes with no bit errors in both ranges at every corner, and at tt its eye is open by at least 97% of the swing at the eye centre. The low range overshoots each edge by about 0.18 V, because of its peaking near 1 GHz.

![Long PRBS15 eye on the model](eye_long_model.png)

Long patterns run on the model, fitted at each corner. Runs of equal bits droop through the coupling corner of about 0.37 MHz, which alone leaves 86% of the swing open on PRBS15, and the high range loses a few points more to its slower poles. The figures below are from `make eyes` on 2026-12-23 at commit 5008b3d (32703 bits checked a run, 10 ps step). PRBS31 runs its first 32767 bits.

| Pattern | Range | Corner | Bit errors | Eye height (mV) | Eye height (% of swing) | Eye width (UI) |
|---|---|---|---|---|---|---|
| PRBS15 | low | tt | 0 | 974 | 87.9 | 0.972 |
| PRBS15 | low | ss_hot | 0 | 958 | 90.4 | 0.973 |
| PRBS15 | low | ff_cold | 0 | 996 | 87.1 | 0.970 |
| PRBS15 | high | tt | 0 | 904 | 84.9 | 0.926 |
| PRBS15 | high | ss_hot | 0 | 795 | 82.4 | 0.909 |
| PRBS15 | high | ff_cold | 0 | 1016 | 85.2 | 0.928 |
| PRBS31 | low | tt | 0 | 988 | 89.1 | 0.973 |
| PRBS31 | low | ss_hot | 0 | 973 | 91.9 | 0.975 |
| PRBS31 | low | ff_cold | 0 | 1006 | 88.0 | 0.972 |
| PRBS31 | high | tt | 0 | 912 | 85.4 | 0.930 |
| PRBS31 | high | ss_hot | 0 | 805 | 82.9 | 0.913 |
| PRBS31 | high | ff_cold | 0 | 1020 | 85.4 | 0.932 |

The model carries no noise, jitter or supply impedance, so the widths hold only the deterministic part. It also shows less of the low range's overshoot than the transistors (section on the model).

## Setting the gain at test

The gain follows the on-chip poly against the external line, so each part is trimmed once at test:

1. Hold the part at 27 °C with vdd at 1.8 V and vddo at 3.3 V, and select the high range.
2. Measure the differential gain at 100 MHz for each of the eight codes on trim2 to trim0.
3. Keep the code whose gain lies nearest 9.60 dB, and tie the trim pins to it.

Every code raises the gain by 0.24 to 0.31 dB, monotonic at ss, tt and ff. The codes that this procedure picks and the gain that each corner then reads are in the table above. The target of 9.60 dB places the drift of the five corners (8.60 to 10.52 dB) near the middle of the 8 to 11 dB window. The low range needs no separate trim, because the same code sets both ranges.

## Power sequencing

Either rail may come up first, and iref may arrive at any time after vdd.

- Ramp vdd in no less than 10 µs. A faster ramp with vddo absent kicks the lower gates of the output stack above 1.8 V.
- With iref absent, a default bias inside the bias tree keeps every sink conducting, so no device sees more than 1.8 V. The driver's figures hold only with iref present.
- With vdd absent, a keeper from vddo holds the lower gates near 1.0 V, and bleeds hold the follower sources and the output stack's tail near vss.

Each case is simulated at vdd 1.98 V and vddo 3.45 V at all five corners, and no device sees more than 1.76 V (design note on power sequencing).

## Stress sharing in the output stack

Each leg is a stack of two nfet_01v8 in isolated p-wells, each tied to its own source, in a deep n-well on vddo. The upper gate rests at 0.68 vddo from a res_high_po divider. A 0.16 pF cap_mim_m3_1 from the output and 0.97 pF to vss make it follow about a fifth of the output swing, so the mid node moves with the output and the drain swing divides between the two devices. Without the coupling, a leg that turns off under overdrive leaves its lower device with the whole swing: with the two gate caps removed, stress_over at ss_cold reads 2.11 V drain to source on a lower device.

![Peak stress per device](peak_stress.png)

STRESS_TABLE

The figures are the worst over the 500 MHz sine, the PRBS7 pattern and the overdrive 6 dB past compression, in both ranges, at trim codes 000 and 111, at vdd 1.98 V and vddo 3.45 V at all five corners. Every device is checked, with drain and source swapped where the extracted fingers swap them. No junction is reverse-biased beyond vddo.

## Using the model

The Verilog-A model (model/wilstack.va) has the driver's ports except the trim pins, and stands for a part trimmed at test. It holds per-range transconductance, a pole pair with its Q, tanh compression, the coupling high-pass and open-drain outputs with their output conductance and capacitance. Compile it with `make model` (OpenVAF, into build/model/wilstack.osdi) and use it in ngspice as follows:

```
.control
pre_osdi build/model/wilstack.osdi
.endc
.include wilstack_fit.mod
ndut inp inn outp outn range vdd vddo 0 wilstack_fit
```

The model bench writes the fitted card, wilstack_fit.mod, into its run folder at each corner (`signoff sim signoff/wilstack.toml model --corner tt`). Its parameters at each corner:

MODEL_TABLE

The pole pair is fitted so that the model's -3 dB point, through its own output admittance and the standard load, lands on the transistors'. The model therefore matches the bandwidth and the gain at 100 MHz, while two poles leave out the low range's peaking near 1 GHz. Its compression reaches 1 dB somewhat earlier than the transistors in the high range. Because the outputs are current sinks with the fitted g_out and C_out, another load gives the response that the driver would give to first order. The model has no supply or temperature dependence of its own: use the card of the corner you need. The design note on the model gives the equations and the fit.

## Layout

The output stack and the input pair are drawn in Magic from the kit's device generators (`make layout`), and every figure above comes from their extracted netlists. Both are clean in DRC and match in LVS.

| Block | Size (µm) | Area (µm²) | Extracted wiring (fF) |
|---|---|---|---|
| Output stack | 152.0 x 120.3 | 18293 | 1612 |
| Input pair | 103.6 x 91.4 | 9468 | 1038 |

![Output stack layout](layout_output_stack.png)

![Input pair layout](layout_input_pair.png)

## Plots

The plots are generated by scripts/datasheet_plots.py from a signoff run folder and the long-eye runs, and each names its run at its foot. The layout pictures are generated by scripts/layout_png.py from the GDS that `make layout` writes.
