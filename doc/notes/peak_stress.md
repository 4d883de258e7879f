# Peak-stress scan

The scan reads the netlist that ngspice simulated, flattens it to the kit's devices and takes each device's terminal voltages from the transient plots of the raw files in the run folder. It is the post script of the stress testbenches, so you normally see it only through the figures it prints. You can run it by hand from the project's root:

    SIGNOFF_DIR=build/runs/stress_sine-ff_hot-1234 python3 scripts/peak_stress.py
    python3 scripts/peak_stress.py --netlist run.sp --supply vddo a.raw b.raw

Every nfet_01v8 and pfet_01v8 (X lines, and plain M lines whose model is n or p) is checked for its largest |Vgs|, |Vgd|, |Vds| and |Vgb| at every time point. Junction reverse bias is Vd - Vb and Vs - Vb for an nfet, Vb - Vd and Vb - Vs for a pfet, and Vc - Va for the pw2dn and ps2dn well diodes. Resistors, capacitors and sources are passed over. Files under $PDK_ROOT are not read, because their devices are primitives here.

## Figures

| Figure | Meaning | Limit |
|---|---|---|
| mos_peak_v | largest of the four MOS voltages over every device, plot and file (V) | 1.8 |
| junction_ratio | largest reverse bias in a raw file divided by the peak of the supply node (vddo by default) in the same file | 1.0 |

The worst value of each of the four voltages and the worst junction are also printed as free text, with the device, the raw file and the time.

## Node names

Nodes are named as ngspice writes them in raw files. A net `net` inside instance `xpair` of instance `x1` is `x1.xpair.net`, a port takes its parent's net, and `0` and `gnd` are ground. Every node of every mapped device must be saved, so a deck that uses `.save` must list them all.

## Errors

The scan exits with status 1 and a message on standard error when it cannot give a safe answer:

- no raw file, or a raw file that is empty, truncated or garbled, or holds no transient plot
- a node of a mapped device that is missing from the waveforms
- an X instance of a cell that is neither defined in the netlist nor a known kit device
- a netlist or include file that cannot be read
- a supply node that is missing or never rises above 0 V

## Failures met

The first missing-supply case removed vddo from the raw file, but vddo is also a pfet source in the hierarchy case, so the scan stopped earlier on the missing device node. The case now asks for a supply node that no device uses (`--supply vddx`).

The first worst-kind cases expected every other voltage of the device to be 0.6 V. With drain and source driven apart, the gate-body voltage is 0 V instead, so the cases now only require the others to stay below the chosen one.
