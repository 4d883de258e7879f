* Wilstack output stack

.subckt wilstack_output_stack lg_p lg_n outp outn ntail vddo vss tail mid_p mid_n

* upper devices, each in its own p-well with body at source
* 360 um at 33 uA/um puts mid near 1.4 V and keeps the output node under 0.55 pF
xup outp ug_p mid_p mid_p sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=36 ad=54 as=54 pd=390 ps=390   $ upper device, 33 uA/um at 12 mA
xun outn ug_n mid_n mid_n sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=36 ad=54 as=54 pd=390 ps=390   $ upper device, 33 uA/um at 12 mA

* lower devices in one p-well with body at the tail
* 360 um at 33 uA/um gives gm near 0.1 S a leg, so 2/gm is under 30% of the gain setting
xlp mid_p lg_p src_p tail sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=36 ad=54 as=54 pd=390 ps=390   $ lower device, gm near 0.1 S
xln mid_n lg_n src_n tail sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=36 ad=54 as=54 pd=390 ps=390   $ lower device, gm near 0.1 S

* tail sink
* 24 mA at 20 uA/um and L = 0.5 keeps Vdsat near 0.15 V against 0.3 V of tail
xtail tail ntail vss vss sky130_fd_pr__nfet_01v8 w=1200 l=0.5 nf=60 ad=180 as=180 pd=1260 ps=1260   $ 24 mA at 20 uA/um

* tail bleed
* With vdd down the sink is off, and leakage lifted the tail to 1.94 V at
* ss_cold, so a vdd ramp then put 2.03 V across the sink. 50 kohm holds the
* tail at 0.88 V there, and with the tail at 0.37 V in use it draws under 10 uA.
xrbleed tail vss vss sky130_fd_pr__res_high_po w=0.35 l=53   $ about 50 kohm, tail to vss while vdd is down

* degeneration, R_D/2 a leg
* Eight 5.73 x 1.5 um strips in parallel give 19.7 ohm and keep 1.5 mA in each strip.
xrdp1 src_p tail vss sky130_fd_pr__res_high_po w=5.73 l=1.5   $ one of eight strips, 1.5 mA each
xrdp2 src_p tail vss sky130_fd_pr__res_high_po w=5.73 l=1.5   $ one of eight strips, 1.5 mA each
xrdp3 src_p tail vss sky130_fd_pr__res_high_po w=5.73 l=1.5   $ one of eight strips, 1.5 mA each
xrdp4 src_p tail vss sky130_fd_pr__res_high_po w=5.73 l=1.5   $ one of eight strips, 1.5 mA each
xrdp5 src_p tail vss sky130_fd_pr__res_high_po w=5.73 l=1.5   $ one of eight strips, 1.5 mA each
xrdp6 src_p tail vss sky130_fd_pr__res_high_po w=5.73 l=1.5   $ one of eight strips, 1.5 mA each
xrdp7 src_p tail vss sky130_fd_pr__res_high_po w=5.73 l=1.5   $ one of eight strips, 1.5 mA each
xrdp8 src_p tail vss sky130_fd_pr__res_high_po w=5.73 l=1.5   $ one of eight strips, 1.5 mA each
xrdn1 src_n tail vss sky130_fd_pr__res_high_po w=5.73 l=1.5   $ one of eight strips, 1.5 mA each
xrdn2 src_n tail vss sky130_fd_pr__res_high_po w=5.73 l=1.5   $ one of eight strips, 1.5 mA each
xrdn3 src_n tail vss sky130_fd_pr__res_high_po w=5.73 l=1.5   $ one of eight strips, 1.5 mA each
xrdn4 src_n tail vss sky130_fd_pr__res_high_po w=5.73 l=1.5   $ one of eight strips, 1.5 mA each
xrdn5 src_n tail vss sky130_fd_pr__res_high_po w=5.73 l=1.5   $ one of eight strips, 1.5 mA each
xrdn6 src_n tail vss sky130_fd_pr__res_high_po w=5.73 l=1.5   $ one of eight strips, 1.5 mA each
xrdn7 src_n tail vss sky130_fd_pr__res_high_po w=5.73 l=1.5   $ one of eight strips, 1.5 mA each
xrdn8 src_n tail vss sky130_fd_pr__res_high_po w=5.73 l=1.5   $ one of eight strips, 1.5 mA each

* upper-gate dividers, 0.68 vddo at 0.15 mA each
xrutp vddo ug_p vss sky130_fd_pr__res_high_po w=1 l=20.5   $ about 6.7 kohm, top of the 0.68 vddo divider
xrubp ug_p vss vss sky130_fd_pr__res_high_po w=1 l=44.9   $ about 14.6 kohm, bottom of the divider
xrutn vddo ug_n vss sky130_fd_pr__res_high_po w=1 l=20.5   $ about 6.7 kohm, top of the 0.68 vddo divider
xrubn ug_n vss vss sky130_fd_pr__res_high_po w=1 l=44.9   $ about 14.6 kohm, bottom of the divider

* upper-gate coupling
* The gate must follow about 0.2 of the output swing. The device's own Cgd and
* Cgs alone would carry half of it and overstress the lower device when a leg is off.
xcop outp ug_p sky130_fd_pr__cap_mim_m3_1 w=9 l=9   $ 0.16 pF from the output
xcon outn ug_n sky130_fd_pr__cap_mim_m3_1 w=9 l=9   $ 0.16 pF from the output
xcgp ug_p vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ 0.97 pF to vss, about 0.2 of the output swing
xcgn ug_n vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ 0.97 pF to vss, about 0.2 of the output swing

* lower-gate keeper, 1.0 V at 10 uA from vddo
* The keeper holds the lower gates off the tail while the bias tree is down. At
* 470 kohm against the 48 kohm R_b it holds the running gate level about 40 mV under vlg.
xrkt vddo keep vss sky130_fd_pr__res_high_po w=0.35 l=247   $ about 230 kohm, top of the 1.0 V keeper
xrkb keep vss vss sky130_fd_pr__res_high_po w=0.35 l=107   $ about 100 kohm, bottom of the keeper
xrkp keep lg_p vss sky130_fd_pr__res_high_po w=0.35 l=506   $ about 470 kohm into the lower gate
xrkn keep lg_n vss sky130_fd_pr__res_high_po w=0.35 l=506   $ about 470 kohm into the lower gate

.ends wilstack_output_stack
