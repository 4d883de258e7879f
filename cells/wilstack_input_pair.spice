* Wilstack input pair

.subckt wilstack_input_pair inp inn pd_p pd_n rangeg trimg3 trimg2 trimg1 trimg0 cmfb_gate nbias vdd vss sp sn bsw

* input devices
* At L = 0.15 the drain conductance, fed back by the 400 ohm load, moved the
* high range by 0.8 dB with vdd and temperature. L = 0.18 cuts it to a quarter
* for 3% of bandwidth, and 180 um keeps 12.5 uA/um and 1/gm near 35 ohm.
xinp pd_p inp sp sp sky130_fd_pr__nfet_01v8 w=180 l=0.18 nf=30 ad=26 as=30 pd=198 ps=228   $ 180 um at 12.5 uA/um, 1/gm near 35 ohm
xinn pd_n inn sn sn sky130_fd_pr__nfet_01v8 w=180 l=0.18 nf=30 ad=26 as=30 pd=198 ps=228   $ 180 um at 12.5 uA/um, 1/gm near 35 ohm

* The input devices and floors sit in isolated p-wells tied to their sources,
* which come out as the ports sp and sn, and the range switch in one of its
* own (bsw), all in a deep n-well on vdd. Magic extracts no well diodes, so
* their junctions are placed one level up.

* tail sinks
* 220 um at L = 0.5 gives 2.1 mA a side from nbias, half the pair's 4.3 mA
xsinkp sp nbias vss vss sky130_fd_pr__nfet_01v8 w=220 l=0.5 nf=44 ad=32 as=35 pd=240 ps=260   $ 2.1 mA at 10 uA/um
xsinkn sn nbias vss vss sky130_fd_pr__nfet_01v8 w=220 l=0.5 nf=44 ad=32 as=35 pd=240 ps=260   $ 2.1 mA at 10 uA/um

* source floor
* The floor gate is a fixed share of vdd, so the floor lifts with the rail and
* stays below the linear trough of the pair source at 1.8 V and under. Each
* floor draws from its own side's drain, so an input device driven off keeps
* its drain about 0.4 V under vdd through the load. That holds both its drain
* to source and its gate to drain under 1.8 V when the input overshoots.
* 120 um holds the source at ss_cold, where 40 um let it fall to 0.14 V.
xfloorp pd_p floor sp sp sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17 as=19 pd=135 ps=150   $ floor device, 120 um
xfloorn pd_n floor sn sn sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17 as=19 pd=135 ps=150   $ floor device, 120 um
xrfloortop vdd floor vss sky130_fd_pr__res_high_po w=0.35 l=45   $ about 42 kohm, floor gate at 0.47 vdd
xrfloorbot floor vss vss sky130_fd_pr__res_high_po w=0.35 l=40   $ about 37 kohm

* floor gate decoupling
* Without it the floor devices' own Cgd pulled the gate 70 mV down in overdrive, and
* an input device reached 1.81 V drain to source at ss_cold after the range toggle.
xcfloor floor vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ 0.97 pF, holds the floor gate against its drains

* degeneration, low range branch
* 0.98 kohm, with the sinks' output conductance beside it, sets 0.87 low-range gain
xrslow sp sn vss sky130_fd_pr__res_high_po w=5.73 l=18.6   $ R_S, low range

* degeneration, high range branch
* The switch's resistance follows temperature, vdd and the input common mode,
* and 80 um put 15 to 73 ohm of it in series with the 336 ohm branch, which
* moved the high range by 1 dB between corners. Off in the low range, its
* junctions bypass R_S: at 400 um with the body on sp the low range peaked by
* 4.3 to 5.2 dB. 160 um on a p-well of its own, tied to sp through about
* 97 kohm so that the body floats at signal frequencies, holds the peak to 1.6 dB.
xrange rsw rangeg sp bsw sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=24 as=26 pd=184 ps=200   $ range switch, 2.5 times the on-resistance of the 400 um one
xrbsw bsw sp vss sky130_fd_pr__res_high_po w=0.35 l=104   $ about 97 kohm, switch body to sp at DC only
xrshigh rsw sn vss sky130_fd_pr__res_high_po w=5.73 l=4.87   $ R_S branch, high range

* high-range zero
* The pair output's pole, R_L against about 0.45 pF, set the high range's
* bandwidth at 700 MHz at ss_hot. A capacitor across the high range's own
* branch, behind the switch, places a zero on that pole. Both are poly
* against MIM, so they move together over the corners.
xcz rsw sn sky130_fd_pr__cap_mim_m3_1 w=18 l=18   $ 0.66 pF, zero near the pair output's pole

* low-range load capacitance
* The source nodes' capacitance (p-well junctions, sinks, floors and the off
* range switch) bypasses the low range's 1.05 kohm and peaked it by 1.5 to
* 2 dB near 1 GHz. 85 fF across the outputs, drawn as two caps with their
* plates swapped, brings the pole down to meet that zero.
xclp pd_p pd_n sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45   $ 43 fF, half of the differential load
xcln pd_n pd_p sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45   $ 43 fF, half of the differential load

* loads
* The main load with every trim branch off sets the top of the trim table.
* Each side is two strips in parallel, drawn p n n p.
xrlp_a vdd pd_p vss sky130_fd_pr__res_high_po w=2.85 l=8.60   $ R_L main branch, half
xrlp_b vdd pd_p vss sky130_fd_pr__res_high_po w=2.85 l=8.60   $ R_L main branch, half
xrln_a vdd pd_n vss sky130_fd_pr__res_high_po w=2.85 l=8.60   $ R_L main branch, half
xrln_b vdd pd_n vss sky130_fd_pr__res_high_po w=2.85 l=8.60   $ R_L main branch, half

* trim branches
* Four branches step 8:4:2:1 in units of about 2.5% of the load's conductance,
* 0.16 to 0.22 dB a step over sixteen codes. Process and iref's range move the
* code found at test by about eleven steps, which three bits of 0.3 dB could
* not hold with a spare code each way. Switches sit at the vdd end to keep
* their drain capacitance off the output, each sized with its branch so that
* its on-resistance stays near 10% of the branch.
xtsw3p tp3 trimg3 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.6 as=5.8 pd=41 ps=50   $ trim switch, 8 units
xtsw3n tn3 trimg3 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.6 as=5.8 pd=41 ps=50   $ trim switch, 8 units
xtsw2p tp2 trimg2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.4 as=3.5 pd=21 ps=28   $ trim switch, 4 units
xtsw2n tn2 trimg2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.4 as=3.5 pd=21 ps=28   $ trim switch, 4 units
xtsw1p tp1 trimg1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.2 as=2.4 pd=10 ps=20   $ trim switch, 2 units
xtsw1n tn1 trimg1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.2 as=2.4 pd=10 ps=20   $ trim switch, 2 units
xtsw0p tp0 trimg0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.2 as=1.2 pd=8.6 ps=8.6   $ trim switch, 1 unit
xtsw0n tn0 trimg0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.2 as=1.2 pd=8.6 ps=8.6   $ trim switch, 1 unit

* Every branch is built from one strip, 1.41 um being a width the kit draws:
* one strip for 8 units, two in series for 4, four for 2 and eight for 1.
xrt3p tp3 pd_p vss sky130_fd_pr__res_high_po w=1.41 l=5.67   $ trim branch, 8 units
xrt3n tn3 pd_n vss sky130_fd_pr__res_high_po w=1.41 l=5.67   $ trim branch, 8 units
xrt2p_a tp2 m2p1 vss sky130_fd_pr__res_high_po w=1.41 l=5.67   $ trim branch, 4 units
xrt2p_b m2p1 pd_p vss sky130_fd_pr__res_high_po w=1.41 l=5.67   $ trim branch, 4 units
xrt2n_a tn2 m2n1 vss sky130_fd_pr__res_high_po w=1.41 l=5.67   $ trim branch, 4 units
xrt2n_b m2n1 pd_n vss sky130_fd_pr__res_high_po w=1.41 l=5.67   $ trim branch, 4 units
xrt1p_a tp1 m1p1 vss sky130_fd_pr__res_high_po w=1.41 l=5.67   $ trim branch, 2 units
xrt1p_b m1p1 m1p2 vss sky130_fd_pr__res_high_po w=1.41 l=5.67   $ trim branch, 2 units
xrt1p_c m1p2 m1p3 vss sky130_fd_pr__res_high_po w=1.41 l=5.67   $ trim branch, 2 units
xrt1p_d m1p3 pd_p vss sky130_fd_pr__res_high_po w=1.41 l=5.67   $ trim branch, 2 units
xrt1n_a tn1 m1n1 vss sky130_fd_pr__res_high_po w=1.41 l=5.67   $ trim branch, 2 units
xrt1n_b m1n1 m1n2 vss sky130_fd_pr__res_high_po w=1.41 l=5.67   $ trim branch, 2 units
xrt1n_c m1n2 m1n3 vss sky130_fd_pr__res_high_po w=1.41 l=5.67   $ trim branch, 2 units
xrt1n_d m1n3 pd_n vss sky130_fd_pr__res_high_po w=1.41 l=5.67   $ trim branch, 2 units
xrt0p_a tp0 m0p1 vss sky130_fd_pr__res_high_po w=1.41 l=5.67   $ trim branch, 1 unit
xrt0p_b m0p1 m0p2 vss sky130_fd_pr__res_high_po w=1.41 l=5.67   $ trim branch, 1 unit
xrt0p_c m0p2 m0p3 vss sky130_fd_pr__res_high_po w=1.41 l=5.67   $ trim branch, 1 unit
xrt0p_d m0p3 m0p4 vss sky130_fd_pr__res_high_po w=1.41 l=5.67   $ trim branch, 1 unit
xrt0p_e m0p4 m0p5 vss sky130_fd_pr__res_high_po w=1.41 l=5.67   $ trim branch, 1 unit
xrt0p_f m0p5 m0p6 vss sky130_fd_pr__res_high_po w=1.41 l=5.67   $ trim branch, 1 unit
xrt0p_g m0p6 m0p7 vss sky130_fd_pr__res_high_po w=1.41 l=5.67   $ trim branch, 1 unit
xrt0p_h m0p7 pd_p vss sky130_fd_pr__res_high_po w=1.41 l=5.67   $ trim branch, 1 unit
xrt0n_a tn0 m0n1 vss sky130_fd_pr__res_high_po w=1.41 l=5.67   $ trim branch, 1 unit
xrt0n_b m0n1 m0n2 vss sky130_fd_pr__res_high_po w=1.41 l=5.67   $ trim branch, 1 unit
xrt0n_c m0n2 m0n3 vss sky130_fd_pr__res_high_po w=1.41 l=5.67   $ trim branch, 1 unit
xrt0n_d m0n3 m0n4 vss sky130_fd_pr__res_high_po w=1.41 l=5.67   $ trim branch, 1 unit
xrt0n_e m0n4 m0n5 vss sky130_fd_pr__res_high_po w=1.41 l=5.67   $ trim branch, 1 unit
xrt0n_f m0n5 m0n6 vss sky130_fd_pr__res_high_po w=1.41 l=5.67   $ trim branch, 1 unit
xrt0n_g m0n6 m0n7 vss sky130_fd_pr__res_high_po w=1.41 l=5.67   $ trim branch, 1 unit
xrt0n_h m0n7 pd_n vss sky130_fd_pr__res_high_po w=1.41 l=5.67   $ trim branch, 1 unit

* bleeders
* 300 um at L = 0.35 keeps the bleeder saturated at the top of the pair's swing
* at ff_hot, about 0.2 V under vdd. 200 um went into triode there and pulled
* the high-range P1dB down to 1.13 Vpp. The drain adds about 55 fF to the
* 0.25 pF node.
xbleedp pd_p cmfb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.35 nf=60 ad=44 as=47 pd=330 ps=360   $ bleeder, saturated to vdd - 0.2 V
xbleedn pd_n cmfb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.35 nf=60 ad=44 as=47 pd=330 ps=360   $ bleeder, saturated to vdd - 0.2 V

.ends wilstack_input_pair
