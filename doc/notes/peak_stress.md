# Peak-stress scan

The scan takes the driver's devices from ngspice's expanded listing, which each stress testbench writes into its run folder, and each device's terminal voltages from the transient plots of the raw files beside it. It is the post script of the stress testbenches, so you normally see it only through the figures it prints and the table it leaves in the run folder. You can run it by hand from the project's root:

    SIGNOFF_DIR=build/try_sine/spec/stress_sine/tt_vdd_1.98_vddo_3.45 python3 scripts/peak_stress.py
    python3 scripts/peak_stress.py --listing expanded.lst --csv stress.csv --rail-volts vdd=1.98 a.raw b.raw

## The listing

Every testbench that runs the scan must write the listing at the start of its `.control` block, before any `reset`:

    listing e > expanded.lst

stress_sine, stress_prbs, stress_over, open_pins_stress, sequencing and sequencing_vddo do so. The listing holds one numbered card a line, after ngspice has expanded every subcircuit. Each M card is a MOS, and its polarity is the type (nmos or pmos) of its `.model` card. A binned model such as `x1.xn:nshort_model.32` is found under its base name. Each D card is a junction. Every other card is passed over.

The kit's nfet_01v8 and pfet_01v8 are subcircuits around one BSIM4 M card, and the well diodes are subcircuits around one D card. ngspice names the flattened card after the instance path and the card inside the wrapper, and the scan drops the type letter and that inner card:

| Listing card | Device |
|---|---|
| `m.xdut.xstack.x5.msky130_fd_pr__nfet_01v8` | xdut.xstack.x5 |
| `d.xdut.xdnw.dsky130_fd_pr__model__parasitic__diode_ps2dn` | xdut.xdnw |
| `m.x1.mb` (a plain M card in instance x1) | x1.mb |

The drawn blocks run extracted, so their devices carry Magic's numbers (xdut.xpair.x63) instead of schematic names.

ngspice cuts every listing line at 4 kB and prints "Warning: output of command 'listing' will be truncated" for each one, about 390 times in a run of the driver. Only the `.model` cards are that long, and the scan reads just their first three fields.

## Node names

The listing's node names are the ones ngspice writes in raw files. A net `sp` inside instance `xpair` of `xdut` is `xdut.xpair.sp`, and `0` is ground. The testbench's supply nodes are top-level nets, so they appear exactly as `vdd` and `vddo`. Every node of every mapped device must be saved, so a deck that uses `.save` must list them all. Gate-body is taken to the bulk terminal of the M card, not to the inner body nodes that BSIM4 adds with rbodymod.

## Checks

Every MOS is checked for its largest |Vgs|, |Vgd|, |Vds| and |Vgb| at every time point. Junction reverse bias is Vd - Vb and Vs - Vb for an nfet, Vb - Vd and Vb - Vs for a pfet, and Vc - Va for every diode (anode first, cathode second on the D card).

| Figure | Meaning | Limit |
|---|---|---|
| mos_peak_v | largest of the four MOS voltages over every device, plot and file (V) | 1.8 |
| junction_ratio | largest reverse bias of a junction over the rail of its own well, over every junction and raw file | 1.0 |

Each junction is divided by the rail of the well it sits in, because a core junction must stay within vdd even where vddo is higher. The rails are the nets given with `--rail`, `vdd` and `vddo` by default. A rail's value in a raw file is the peak of its node over the file's transient plots, unless `--rail-volts` fixes it. The share is taken file by file, so a junction in a file with a lower rail can be the worst even with a smaller reverse bias.

| Junction | Rail it is judged against |
|---|---|
| diode, such as pw2dn | its cathode, which must be a rail |
| diode with both terminals on rails or ground, such as ps2dn (anode on `0`) | tied rail to rail, printed but not counted |
| MOS whose body is a rail (a pfet in an n-well on vdd) | that rail |
| MOS whose body is the anode of a diode to a rail (an nfet in an isolated p-well) | that diode's cathode |
| MOS whose body is ground (the p-substrate) | the rail of its domain, found by instance name |

The p-substrate is shared by both domains, so a substrate device is placed by the longest prefix of its instance name in the table below. A prefix covers the instance of that name and everything inside it, so `xdut.xstack` covers `xdut.xstack.x5` but not `xdut.xstack2`. Every substrate device that no prefix covers is judged against the core rail (`--core-rail`, vdd by default). You can add or override an entry with `--domain PREFIX=RAIL`.

| Prefix | Rail | Devices |
|---|---|---|
| xdut.xstack | vddo | the output stack |
| xdut.xbias.xmrs | vddo | the lower-gate replica's sink |
| xdut.xbias.xmsh | vddo | the shunt on the lower-gate line (vlg) |

A diode tied rail to rail reads exactly 1 by construction, so it is left out of the figure. A p-well at ground in a deep n-well, or an nfet drain pulled up to its rail, also reads 1 and passes. A junction that sits on its rail can pass or fail on coupling alone, so no node that a junction sees should rest on a rail. The first runs under this rule found one: the drain of the trim3 clamp follower xdut.xloop.xclamp3, pulled up to vdd through its 40 kohm resistor, read 10 uV over vdd in stress_sine at tt and 0.2 mV over it in stress_over at tt, ss_cold and ss_hot (1.0001, a miss). A 400 kohm bleed now holds that drain 0.18 V under vdd, and the junction rows in CI's run of commit f20ad69 read at most 0.962 of vdd (a follower's p-well in the overdrive at ss_cold) and 0.918 of vddo (the replica's p-well).

Runs in which a rail is off, such as the sequencing testbenches, fix the rails at the corner's values, because a rail that never rises above 0 V cannot scale a share:

    python3 scripts/peak_stress.py --expect 3 --rail-volts vdd=$SIGNOFF_VDD --rail-volts vddo=$SIGNOFF_VDDO

## Printed results

The figures are the last two lines, in the form `name = value`. The lines before them are free text and are not read as figures.

| Line | Content |
|---|---|
| worst gate-source, gate-drain, drain-source, gate-body | the worst of each voltage, with its device, raw file and time |
| worst junction reverse bias | the junction that sets junction_ratio, with its device, raw file and time, its well's rail and the rail's value in that file |
| worst share of vdd, worst share of vddo | the worst share among the junctions judged against each rail, one line for each rail that has any |
| diode ... tied rail to rail, not counted | each diode tied rail to rail, with its worst share, reverse bias and rail |
| mos_peak_v | figure |
| junction_ratio | figure |

Where devices tie, the first in the listing is named.

## Options

| Option | Default | Meaning |
|---|---|---|
| raw files | every `*.raw` in `$SIGNOFF_DIR` | raw files to scan |
| `--listing` | `$SIGNOFF_DIR/expanded.lst` | ngspice's expanded listing |
| `--csv` | `peak_stress.csv` in the run folder | device table |
| `--rail NAME` | vdd and vddo | a supply net that ties wells, repeatable, and any given replace the defaults |
| `--rail-volts NAME=VOLTS` | the rail's peak in each raw file | fixed value of a rail, above 0 V, repeatable |
| `--domain PREFIX=RAIL` | the table above | rail of the substrate devices under an instance, repeatable |
| `--core-rail NAME` | vdd | rail of the substrate devices that no prefix covers |
| `--expect N` | any number | number of raw files that must be there |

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
- a diode whose cathode is not a rail, or a p-well with diodes to two different rails
- a MOS whose body is not a rail, not a p-well with a diode to a rail and not ground (the message names the device)
- a substrate device whose domain is on a net that is not a rail
- a listing in which every junction is a diode tied rail to rail, so nothing can set junction_ratio
- a rail node that is missing from a raw file or never rises above 0 V there, unless `--rail-volts` fixes that rail
- a `--rail`, `--rail-volts`, `--domain` or `--core-rail` argument that is malformed, names a net that is not a rail, or sets a rail at or below 0 V
- a table that cannot be written

A deck that ngspice refuses (an unknown subcircuit or a missing include) writes no listing, so the scan that follows fails on the missing file.

## Failures met

The first missing-supply case removed vddo from the raw file, but vddo is also a pfet source in the hierarchy case, so the scan stopped earlier on the missing device node. The missing-rail case now removes vdd from the pair case, where vdd is the rail of the substrate nfet but a terminal of no device.

The first case for a domain on a net that is not a rail named vdd and a p-well node as the rails of the well case. The output p-well's diode has its cathode on vddo, so the scan stopped earlier on that diode. The case now gives the hierarchy case a domain on vdd, which is not one of its rails.

The first worst-kind cases expected every other voltage of the device to be 0.6 V. With drain and source driven apart, the gate-body voltage is 0 V instead, so the cases now only require the others to stay below the chosen one.

The hierarchy case gave its high-po resistor two pins. The scan's former hand-written flattener passed resistors over and accepted it, but ngspice refuses the card, because the kit's resistor has a body pin. The case now ties that pin to the cell's substrate net.

The case decks first ran `op` after writing their listings, so that ngspice would end with status 0. The operating point of the hierarchy case hung in gmin and source stepping on its undriven nodes, so the decks now end with `quit` instead.

The reference run of stress_over was started before the scan was changed and ran its post script after, so the new scan looked for a listing that the old deck had not written and failed. Its reference figures were taken by running the previous script from git on that run's raw files.
