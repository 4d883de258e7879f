* Wilstack output stack

.subckt wilstack_output_stack lg_p lg_n outp outn ntail vddo vss src_p src_n mid_p mid_n

* upper devices, each in its own p-well with body at source
* 360 um at 38 uA/um puts mid near 1.4 V and keeps the output node under 0.55 pF
xup outp ug_p mid_p mid_p sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=36 ad=54 as=54 pd=390 ps=390   $ upper device, 38 uA/um at 13.6 mA
xun outn ug_n mid_n mid_n sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=36 ad=54 as=54 pd=390 ps=390   $ upper device, 38 uA/um at 13.6 mA

* lower devices, each leg's in p-wells with body at its own source
* 360 um at 38 uA/um gives gm near 0.1 S a leg, so 2/gm is under 30% of the gain setting.
* With the bodies on one p-well at the tail, the lower gate reached 1.79 V
* over its body in overdrive at ss_cold with iref 10% high. At its own source
* the body takes no swing, and the degeneration loses its body effect.
xlp mid_p lg_p src_p src_p sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=36 ad=54 as=54 pd=390 ps=390   $ lower device, gm near 0.1 S
xln mid_n lg_n src_n src_n sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=36 ad=54 as=54 pd=390 ps=390   $ lower device, gm near 0.1 S

* tail sink
* P1dB follows the tail. 24 mA left 1.238 Vpp at ss_hot, which scales to about
* 1.11 Vpp with iref 10% low, so the sink is 13% wider at the same 20 uA/um, which
* keeps Vdsat near 0.15 V against 0.3 V of tail.
xtail tail ntail vss vss sky130_fd_pr__nfet_01v8 w=1360 l=0.5 nf=68 ad=204 as=204 pd=1428 ps=1428   $ 27.2 mA at 20 uA/um

* tail bleed
* With vdd down the sink is off, and leakage lifted the tail to 1.94 V at
* ss_cold, so a vdd ramp then put 2.03 V across the sink. 50 kohm holds the
* tail at 0.88 V there, and with the tail at 0.37 V in use it draws under 10 uA.
xrbleed tail vss vss sky130_fd_pr__res_high_po w=0.35 l=53   $ about 50 kohm, tail to vss while vdd is down

* degeneration, R_D/2 a leg
* Eight 5.73 x 1.5 um strips in parallel give 19.7 ohm and keep 1.7 mA in each strip.
xrdp1 src_p tail vss sky130_fd_pr__res_high_po w=5.73 l=1.5   $ one of eight strips, 1.7 mA each
xrdp2 src_p tail vss sky130_fd_pr__res_high_po w=5.73 l=1.5   $ one of eight strips, 1.7 mA each
xrdp3 src_p tail vss sky130_fd_pr__res_high_po w=5.73 l=1.5   $ one of eight strips, 1.7 mA each
xrdp4 src_p tail vss sky130_fd_pr__res_high_po w=5.73 l=1.5   $ one of eight strips, 1.7 mA each
xrdp5 src_p tail vss sky130_fd_pr__res_high_po w=5.73 l=1.5   $ one of eight strips, 1.7 mA each
xrdp6 src_p tail vss sky130_fd_pr__res_high_po w=5.73 l=1.5   $ one of eight strips, 1.7 mA each
xrdp7 src_p tail vss sky130_fd_pr__res_high_po w=5.73 l=1.5   $ one of eight strips, 1.7 mA each
xrdp8 src_p tail vss sky130_fd_pr__res_high_po w=5.73 l=1.5   $ one of eight strips, 1.7 mA each
xrdn1 src_n tail vss sky130_fd_pr__res_high_po w=5.73 l=1.5   $ one of eight strips, 1.7 mA each
xrdn2 src_n tail vss sky130_fd_pr__res_high_po w=5.73 l=1.5   $ one of eight strips, 1.7 mA each
xrdn3 src_n tail vss sky130_fd_pr__res_high_po w=5.73 l=1.5   $ one of eight strips, 1.7 mA each
xrdn4 src_n tail vss sky130_fd_pr__res_high_po w=5.73 l=1.5   $ one of eight strips, 1.7 mA each
xrdn5 src_n tail vss sky130_fd_pr__res_high_po w=5.73 l=1.5   $ one of eight strips, 1.7 mA each
xrdn6 src_n tail vss sky130_fd_pr__res_high_po w=5.73 l=1.5   $ one of eight strips, 1.7 mA each
xrdn7 src_n tail vss sky130_fd_pr__res_high_po w=5.73 l=1.5   $ one of eight strips, 1.7 mA each
xrdn8 src_n tail vss sky130_fd_pr__res_high_po w=5.73 l=1.5   $ one of eight strips, 1.7 mA each

* upper-gate dividers
* The gate takes 0.26 of the output swing through xcop against xcg and the
* device's own capacitances. A divider from vddo alone held the gate still
* below about 20 MHz, so the mid node, and with it the lower device's drain
* conductance, changed the stack's gain by 0.14 dB between 5 and 100 MHz.
* xrco gives the same 0.26 share at DC, which puts the gate at 0.68 vddo with
* the output 0.7 V under vddo and keeps the stack's gain flat.
xrutp vddo ug_p vss sky130_fd_pr__res_high_po w=1 l=22.6   $ about 7.4 kohm from vddo
xrubp ug_p vss vss sky130_fd_pr__res_high_po w=1 l=40.1   $ about 13.1 kohm to vss
xrcop outp ug_p vss sky130_fd_pr__res_high_po w=1 l=41.3   $ about 13.5 kohm from the output, 0.26 of the parallel conductance
xrutn vddo ug_n vss sky130_fd_pr__res_high_po w=1 l=22.6   $ about 7.4 kohm from vddo
xrubn ug_n vss vss sky130_fd_pr__res_high_po w=1 l=40.1   $ about 13.1 kohm to vss
xrcon outn ug_n vss sky130_fd_pr__res_high_po w=1 l=41.3   $ about 13.5 kohm from the output, 0.26 of the parallel conductance

* upper-gate coupling
* The gate must follow about a quarter of the output swing. The device's own Cgd
* and Cgs alone would carry half of it and overstress the lower device when a leg is off.
xcop outp ug_p sky130_fd_pr__cap_mim_m3_1 w=9 l=9   $ 0.16 pF from the output
xcon outn ug_n sky130_fd_pr__cap_mim_m3_1 w=9 l=9   $ 0.16 pF from the output
xcgp ug_p vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ 0.97 pF to vss, 0.26 of the output swing with the device's own
xcgn ug_n vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ 0.97 pF to vss, 0.26 of the output swing with the device's own

.ends wilstack_output_stack
