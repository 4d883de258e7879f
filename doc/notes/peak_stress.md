# Peak-stress scan

The scan takes the driver's devices from ngspice's expanded listing, which each stress testbench writes into its run folder, and each device's terminal voltages from the transient plots of the raw files beside it. It is the post script of the stress testbenches, so you normally see it only through the figures it prints and the table it leaves in the run folder. You can run it by hand from the project's root:

    SIGNOFF_DIR=build/try_sine/spec/stress_sine/tt_vdd_1.98_vddo_3.45 python3 scripts/peak_stress.py
    python3 scripts/peak_stress.py --listing expanded.lst --csv stress.csv --supply vddo a.raw b.raw

## The listing

Every testbench that runs the scan must write the listing at the start of its `.control` block, before any `reset`:

    listing e > expanded.lst

stress_sine, stress_prbs, stress_over, sequencing and sequencing_vddo do so. The listing holds one numbered card a line, after ngspice has expanded every subcircuit. Each M card is a MOS, and its polarity is the type (nmos or pmos) of its `.model` card. A binned model such as `x1.xn:nshort_model.32` is found under its base name. Each D card is a junction. Every other card is passed over.

The kit's nfet_01v8 and pfet_01v8 are subcircuits around one BSIM4 M card, and the well diodes are subcircuits around one D card. ngspice names the flattened card after the instance path and the card inside the wrapper, and the scan drops the type letter and that inner card:

| Listing card | Device |
|---|---|
| `m.xdut.xstack.x5.msky130_fd_pr__nfet_01v8` | xdut.xstack.x5 |
| `d.xdut.xdnw.dsky130_fd_pr__model__parasitic__diode_ps2dn` | xdut.xdnw |
| `m.x1.mb` (a plain M card in instance x1) | x1.mb |

The drawn blocks run extracted, so their devices carry Magic's numbers (xdut.xpair.x63) instead of schematic names.

ngspice cuts every listing line at 4 kB and prints "Warning: output of command 'listing' will be truncated" for each one, about 390 times in a run of the driver. Only the `.model` cards are that long, and the scan reads just their first three fields.

## Node names

The listing's node names are the ones ngspice writes in raw files. A net `sp` inside instance `xpair` of `xdut` is `xdut.xpair.sp`, and `0` is ground. Every node of every mapped device must be saved, so a deck that uses `.save` must list them all. Gate-body is taken to the bulk terminal of the M card, not to the inner body nodes that BSIM4 adds with rbodymod.

## Checks

Every MOS is checked for its largest |Vgs|, |Vgd|, |Vds| and |Vgb| at every time point. Junction reverse bias is Vd - Vb and Vs - Vb for an nfet, Vb - Vd and Vb - Vs for a pfet, and Vc - Va for every diode. In the driver the only diodes are the pw2dn and ps2dn well diodes.

| Figure | Meaning | Limit |
|---|---|---|
| mos_peak_v | largest of the four MOS voltages over every device, plot and file (V) | 1.8 |
| junction_ratio | largest reverse bias in a raw file divided by the peak of the supply node (vddo by default) in the same file, or by `--supply-volts` | 1.0 |

The worst value of each of the four voltages and the worst junction are also printed as free text, with the device, the raw file and the time. Where devices tie, the first in the listing is named.

## Device table

The scan writes `peak_stress.csv` in the run folder, or where `--csv` says. Without a run folder it goes beside the listing. It holds one row per MOS, sorted by device name, for plots of peak stress per device against 1.8 V.

| Column | Content |
|---|---|
| device | hierarchical instance name, such as xdut.xstack.x5 |
| type | nfet or pfet |
| peak_v | largest of the four voltages below (V) |
| gate_source_v | largest \|Vgs\| over every raw file (V) |
| gate_source_raw | raw file in which it occurred |
| gate_source_time_ns | time of the peak in that file (ns) |
| gate_drain_v, gate_drain_raw, gate_drain_time_ns | the same for \|Vgd\| |
| drain_source_v, drain_source_raw, drain_source_time_ns | the same for \|Vds\| |
| gate_body_v, gate_body_raw, gate_body_time_ns | the same for \|Vgb\| |

Voltages and times have six decimals. A tie goes to the raw file read first (name order in a run folder) and to the earlier time.

## Errors

The scan exits with status 1 and a message on standard error when it cannot give a safe answer, and then writes no table and prints no figure:

- a listing that is missing, empty, cut short (no `.end` card) or holds a line that is not a numbered card, such as an error line that ngspice adds under a bad card
- a listing written without `e`, which still holds X cards or `.subckt`
- an M card with fewer than four nodes and a model, or whose model is not an nmos or pmos `.model` card in the listing
- two cards that map to the same device name, or no MOS at all
- no raw file, fewer or more than `--expect`, or a raw file that is empty, truncated or garbled, or holds no transient plot
- a node of a mapped device that is missing from the waveforms
- a supply node that is missing or never rises above 0 V
- a table that cannot be written

A deck that ngspice refuses (an unknown subcircuit or a missing include) writes no listing, so the scan that follows fails on the missing file.

## Failures met

The first missing-supply case removed vddo from the raw file, but vddo is also a pfet source in the hierarchy case, so the scan stopped earlier on the missing device node. The case now asks for a supply node that no device uses (`--supply vddx`).

The first worst-kind cases expected every other voltage of the device to be 0.6 V. With drain and source driven apart, the gate-body voltage is 0 V instead, so the cases now only require the others to stay below the chosen one.

The hierarchy case gave its high-po resistor two pins. The scan's former hand-written flattener passed resistors over and accepted it, but ngspice refuses the card, because the kit's resistor has a body pin. The case now ties that pin to the cell's substrate net.

The case decks first ran `op` after writing their listings, so that ngspice would end with status 0. The operating point of the hierarchy case hung in gmin and source stepping on its undriven nodes, so the decks now end with `quit` instead.

The reference run of stress_over was started before the scan was changed and ran its post script after, so the new scan looked for a listing that the old deck had not written and failed. Its reference figures were taken by running the previous script from git on that run's raw files.
