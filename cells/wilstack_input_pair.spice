* Wilstack input pair

.subckt wilstack_input_pair inp inn pd_p pd_n rangeg trimg2 trimg1 trimg0 cmfb_gate nbias vdd vss sp sn bsw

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
* 1.05 kohm, with the sinks' output conductance beside it, sets 0.81 low-range gain
xrslow sp sn vss sky130_fd_pr__res_high_po w=5.73 l=20.0   $ R_S, low range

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

* loads
* 640 ohm with trim branch 2 on, the bleeder and the sense give about 400 ohm at code 011
* Each side is two strips in parallel, drawn p n n p, which give the 594 ohm
* of one 5.73 um strip 9.2 um long.
xrlp_a vdd pd_p vss sky130_fd_pr__res_high_po w=2.85 l=9.17   $ R_L main branch, half
xrlp_b vdd pd_p vss sky130_fd_pr__res_high_po w=2.85 l=9.17   $ R_L main branch, half
xrln_a vdd pd_n vss sky130_fd_pr__res_high_po w=2.85 l=9.17   $ R_L main branch, half
xrln_b vdd pd_n vss sky130_fd_pr__res_high_po w=2.85 l=9.17   $ R_L main branch, half

* trim branches
* Conductances step 4:2:1 of 5% of the main load, about 0.27 dB a step.
* Switches sit at the vdd end to keep their drain capacitance off the output.
xtsw2p tp2 trimg2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.4 as=3.5 pd=21 ps=28   $ trim switch, 4 units
xtsw2n tn2 trimg2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.4 as=3.5 pd=21 ps=28   $ trim switch, 4 units
xtsw1p tp1 trimg1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.2 as=2.4 pd=10 ps=20   $ trim switch, 2 units
xtsw1n tn1 trimg1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.2 as=2.4 pd=10 ps=20   $ trim switch, 2 units
xtsw0p tp0 trimg0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.2 as=1.2 pd=8.6 ps=8.6   $ trim switch, 1 unit
xtsw0n tn0 trimg0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.2 as=1.2 pd=8.6 ps=8.6   $ trim switch, 1 unit

* Every branch is built from one 2.44 kohm strip, 1.41 um being a width the
* kit draws: one strip for 4 units, two in series for 2, four for 1. At 9.6 um
* each branch is within 0.6% of the resistance that the trim steps were set with.
xrt2p tp2 pd_p vss sky130_fd_pr__res_high_po w=1.41 l=9.60   $ trim branch, 4 units
xrt2n tn2 pd_n vss sky130_fd_pr__res_high_po w=1.41 l=9.60   $ trim branch, 4 units
xrt1p_a tp1 mp1 vss sky130_fd_pr__res_high_po w=1.41 l=9.60   $ trim branch, 2 units
xrt1p_b mp1 pd_p vss sky130_fd_pr__res_high_po w=1.41 l=9.60   $ trim branch, 2 units
xrt1n_a tn1 mn1 vss sky130_fd_pr__res_high_po w=1.41 l=9.60   $ trim branch, 2 units
xrt1n_b mn1 pd_n vss sky130_fd_pr__res_high_po w=1.41 l=9.60   $ trim branch, 2 units
xrt0p_a tp0 mp0a vss sky130_fd_pr__res_high_po w=1.41 l=9.60   $ trim branch, 1 unit
xrt0p_b mp0a mp0b vss sky130_fd_pr__res_high_po w=1.41 l=9.60   $ trim branch, 1 unit
xrt0p_c mp0b mp0c vss sky130_fd_pr__res_high_po w=1.41 l=9.60   $ trim branch, 1 unit
xrt0p_d mp0c pd_p vss sky130_fd_pr__res_high_po w=1.41 l=9.60   $ trim branch, 1 unit
xrt0n_a tn0 mn0a vss sky130_fd_pr__res_high_po w=1.41 l=9.60   $ trim branch, 1 unit
xrt0n_b mn0a mn0b vss sky130_fd_pr__res_high_po w=1.41 l=9.60   $ trim branch, 1 unit
xrt0n_c mn0b mn0c vss sky130_fd_pr__res_high_po w=1.41 l=9.60   $ trim branch, 1 unit
xrt0n_d mn0c pd_n vss sky130_fd_pr__res_high_po w=1.41 l=9.60   $ trim branch, 1 unit

* bleeders
* 300 um at L = 0.35 keeps the bleeder saturated at the top of the pair's swing
* at ff_hot, about 0.2 V under vdd. 200 um went into triode there and pulled
* the high-range P1dB down to 1.13 Vpp. The drain adds about 55 fF to the
* 0.25 pF node.
xbleedp pd_p cmfb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.35 nf=60 ad=44 as=47 pd=330 ps=360   $ bleeder, saturated to vdd - 0.2 V
xbleedn pd_n cmfb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.35 nf=60 ad=44 as=47 pd=330 ps=360   $ bleeder, saturated to vdd - 0.2 V

.ends wilstack_input_pair
