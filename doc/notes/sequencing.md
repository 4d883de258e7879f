# Power sequencing

The sequencing testbenches hold every MOS in the driver to 1.8 V at vdd 1.98 V and vddo 3.45 V, at all five corners, in five cases:

| Testbench | Case | Raw file |
|---|---|---|
| sequencing | vdd ramped in 10 us with vddo absent, iref present | seq_vdd_alone.raw |
| sequencing | both rails up, iref absent | seq_no_iref.raw |
| sequencing | vdd ramped in 10 us with vddo and iref absent, which shows the default bias starting from zero | seq_no_iref_ramp.raw |
| sequencing_vddo | vddo ramped in 10 us with vdd and iref absent | seq_vddo_alone.raw |
| sequencing_vddo | vdd ramped in 10 us with vddo already up, from the state vddo alone settles to | seq_vdd_after_vddo.raw |

The peak-stress scan reads every raw file of the run, so the row takes the worst case.

## Results

| Corner | sequencing (V) | Worst device | sequencing_vddo (V) | Worst device |
|---|---|---|---|---|
| tt | 1.668 | xbias.xmscm, iref absent | 1.683 | xstack.xup, vdd after vddo |
| ss_cold | 1.675 | xbias.xmscm, iref absent | 1.754 | xstack.xun, vdd after vddo |
| ss_hot | 1.667 | xbias.xmscm, iref absent | 1.686 | xstack.xun, vdd after vddo |
| ff_cold | 1.667 | xbias.xmscm, iref absent | 1.675 | xstack.xun, vdd after vddo |
| ff_hot | 1.661 | xbias.xmscm, iref absent | 1.602 | xstack.xun, vdd after vddo |

The vdd ramp with iref present peaks at 1.614 to 1.617 V, on a trim switch's gate. Every junction ratio is 1.000.

## iref absent

With no reference current every sink in the driver was off. The pair's drains and the sensed common mode rose to vdd, as did the common-mode reference's sink drain, over gates and bodies at vss. The worst device saw 1.98 V (xbias.xmscm), and the bleeders, the loop pair, the level-shifter sinks, the follower sinks and the bias tree's PMOS mirror outputs all passed 1.8 V. A res_high_po of about 600 kohm from vdd into iref held the sink gates near 0.58 V, but about 2 uA left the drains within 25 mV of vdd, so a fixed weak bias cannot do the job without shifting every current in normal operation.

The bias tree now carries a default bias that steps aside when iref arrives. A sink of about 55 uA (xmds, mirrored from a res_high_po into xmdr) pulls on node dgate. xmdk, a copy of the PMOS mirror diode, returns the reference current to dgate, and the diode xmdg supplies the difference, which xmdf copies four times into the reference diode. Without iref the loop holds the reference at 32 to 41 uA at 1.98 V over the corners, so every sink keeps its drain off vdd and the worst device is the common-mode reference's sink at 1.67 V. With iref present xmdk alone exceeds the sink, dgate rises to within 0.08 to 0.13 V of vdd, and xmdf carries under 1 pA.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| reference current, iref absent, vdd 1.98 V (uA) | 36.3 | 32.4 | 41.2 |
| reference current, iref absent, vdd 1.62 V (uA) | 24.4 | 21.3 | 28.0 |
| xmdf current, iref present, vdd 1.98 V | 0.6 fA | 0.2 aA | 0.6 pA |

In the ramp with iref absent the default bias starts as vdd passes 0.9 to 1.1 V and settles by the end of the ramp with no overshoot. When iref is switched on 2 us into the iref-absent state, xmdf falls under 1 uA within 17 ns and the reference settles at 99.2 uA with no overshoot on nbias, at tt, ss_cold and ff_hot. A 10 uA, 20 ns kick into iref in the iref-absent state moves nbias by 3.2 to 3.8 mV and settles with no ringing.

## vddo ramp with vdd absent

The 10 us vddo ramp with vdd held at 0 V stopped on 'timestep too small' at the follower source. With vdd down the follower's sink is off, and C_c lifts the source as the lower gate rises with vddo. The run stopped exactly when the source reached 0.2674 V of forward bias on the follower's p-well diode, which is half the diode card's sidewall built-in potential (0.5348 V). The run went through with the sidewall's forward-bias coefficient raised to 0.9, or with the sidewall capacitance removed, so the stop comes from ngspice's sidewall charge at that breakpoint, not from the circuit. The well diodes keep their cards unchanged.

Each follower source now has a bleed of about 53 kohm to vss, which holds it under 0.17 V through the ramp at every corner and takes 18 uA from each follower in normal operation.

The run then finished, but read 1.99 V between gate and drain of the lower output devices. With vdd down the replica sink is off, and vddo's rise coupled the replica's source and p-well up to 0.76 V with the replica device off. The shunt then pulled vlg down to 0.3 to 0.4 V, and R_b dragged the lower gates under the keeper's level while mid sat at 2.35 V (tt). A bleed of about 210 kohm from the replica's p-well to vss keeps the replica device conducting, so vlg and the lower gates settle at 1.2 to 1.4 V over the corners. It takes 2.6 uA of the replica's 100 uA in normal operation.

## Effect on normal operation

| Bench at tt | Before | After |
|---|---|---|
| ac, gain_low_db | 0.566 | 0.561 |
| ac, gain_high_db | 9.785 | 9.779 |
| ac, bw_high_mhz | 1174.5 | 1174.0 |
| power, total_mw | 103.26 | 103.51 |
| stress_sine, mos_peak_v | 1.616 | 1.616 |

The extra 0.25 mW is 0.12 mA more from vdd, for the default bias's sink and reference and for the follower bleeds.

## vdd ramped after vddo

With vdd absent the output stack's tail had no path to vss, because the tail sink's gate sits at 0 V. Leakage lifted it, and at ss_cold the operating point with vddo alone left the tail at 1.94 V with mid at 2.95 V, so the tail sink already saw 1.94 V drain to source before vdd arrived. A 10 us vdd ramp from that state peaked at 2.03 V on the tail sink (the second case of sequencing_vddo, which starts the transient from that operating point). The 20 us vddo ramp does not reach that state, since only leakage charges the tail there.

A res_high_po of about 50 kohm (xrbleed) from the tail to vss now holds the tail at 0.88 V at ss_cold with vddo alone (mid at 1.83 V, the lower gates at 1.41 V). Once vdd is up the tail sits at 0.37 V at ss_cold (the end of the vdd-after-vddo waveform in CI's run of 2026-12-23), so the bleed draws under 10 uA against 24 mA in the sink. The same ramp then peaks at 1.754 V at ss_cold, drain to source on the n-side upper device 5.0 us into the ramp. The bleed is drawn as eight 0.35 um strips under the stack's trunks, tied to the right sink's drain bus and to the vss trunk.

The figures are from the sequencing and sequencing_vddo testbenches through `signoff sim signoff/wilstack.toml sequencing sequencing_vddo --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic` on 2026-12-22, after the tail bleed went in, with the ac, power and stress_sine testbenches at tt on the schematic before it. The currents, the iref step, the kick and the vdd-after-vddo ramps are from transients and operating points of the sequencing testbench's netlist run in ngspice on the same day.

## Without the lower-gate keeper

The lower-gate keeper (470 kohm into each lower gate from a 1.0 V tap of vddo) was removed when R_b grew to 300 kohm, because through so large an R_b it would have pulled each running lower gate about 0.2 V under vlg. With vdd down, vlg is held near 1.3 V by the replica and its p-well bleed, and R_b carries no current, so the lower gates sit at vlg. The lower devices' bodies now sit at their own sources as well. Every case still holds at every corner, and the vdd ramp after vddo no longer sets the worst figure on the upper devices.

| Corner | sequencing (V) | Worst device and case | sequencing_vddo (V) | Worst device and case |
|---|---|---|---|---|
| tt | 1.668 | xbias.xmscm, vdd alone | 1.558 | an input device, vdd after vddo |
| ss_cold | 1.675 | xbias.xmscm, vdd alone | 1.657 | xbias.xmsh, vdd after vddo |
| ss_hot | 1.667 | xbias.xmscm, vdd alone | 1.559 | an input device, vdd after vddo |
| ff_cold | 1.667 | xbias.xmscm, vdd alone | 1.556 | an input device, vdd after vddo |
| ff_hot | 1.661 | xbias.xmscm, vdd alone | 1.557 | an input device, vdd after vddo |

These are from CI's run of commit 82db06d on 2026-12-23, with both drawn blocks extracted. The peak-stress scan takes the worst over all five cases, and the raw file that sets each figure names its case.
