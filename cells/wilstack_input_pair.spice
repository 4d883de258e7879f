* Wilstack input pair

.subckt wilstack_input_pair inp inn pd_p pd_n range trim2 trim1 trim0 cmfb_out cmfb_gate nbias vcmref vdd vss

* input devices
* 150 um at 14 uA/um keeps 1/gm near 40 ohm, 25% of the high-range degeneration
xinp pd_p inp sp sp sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=22 as=25 pd=165 ps=190   $ 150 um at 14 uA/um, 1/gm near 40 ohm
xinn pd_n inn sn sn sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=22 as=25 pd=165 ps=190   $ 150 um at 14 uA/um, 1/gm near 40 ohm

* isolated p-wells of the input devices
xwellp sp vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=220 perim=70   $ p-well of xinp
xwelln sn vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=220 perim=70   $ p-well of xinn
xdeepp vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=300 perim=80   $ deep n-well of xinp
xdeepn vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=300 perim=80   $ deep n-well of xinn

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

* degeneration, low range branch
* 1.05 kohm, with the sinks' output conductance beside it, sets 0.81 low-range gain
xrslow sp sn vss sky130_fd_pr__res_high_po w=5.73 l=17.29   $ R_S, low range

* degeneration, high range branch
* 80 um keeps the switch near 20 ohm of the 336 ohm branch
xrange rsw rangeg sp sp sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=12 as=13 pd=92 ps=100   $ range switch, near 20 ohm on
xwellr sp vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=40 perim=30   $ range switch p-well
xrshigh rsw sn vss sky130_fd_pr__res_high_po w=5.73 l=3.88   $ R_S branch, high range

* loads
* 640 ohm with trim branch 2 on, the bleeder and the sense give about 400 ohm at code 011
xrlp vdd pd_p vss sky130_fd_pr__res_high_po w=5.73 l=10.0   $ R_L main branch
xrln vdd pd_n vss sky130_fd_pr__res_high_po w=5.73 l=10.0   $ R_L main branch

* trim branches
* Conductances step 4:2:1 of 5% of the main load, about 0.27 dB a step.
* Switches sit at the vdd end to keep their drain capacitance off the output.
xtsw2p tp2 trimg2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.4 as=3.5 pd=21 ps=28   $ trim switch, 4 units
xtsw2n tn2 trimg2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.4 as=3.5 pd=21 ps=28   $ trim switch, 4 units
xtsw1p tp1 trimg1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.2 as=2.4 pd=10 ps=20   $ trim switch, 2 units
xtsw1n tn1 trimg1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.2 as=2.4 pd=10 ps=20   $ trim switch, 2 units
xtsw0p tp0 trimg0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.2 as=1.2 pd=8.6 ps=8.6   $ trim switch, 1 unit
xtsw0n tn0 trimg0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.2 as=1.2 pd=8.6 ps=8.6   $ trim switch, 1 unit
xrt2p tp2 pd_p vss sky130_fd_pr__res_high_po w=1 l=7.10   $ trim branch, 4 units
xrt2n tn2 pd_n vss sky130_fd_pr__res_high_po w=1 l=7.10   $ trim branch, 4 units
xrt1p tp1 pd_p vss sky130_fd_pr__res_high_po w=1 l=15.36   $ trim branch, 2 units
xrt1n tn1 pd_n vss sky130_fd_pr__res_high_po w=1 l=15.36   $ trim branch, 2 units
xrt0p tp0 pd_p vss sky130_fd_pr__res_high_po w=1 l=31.89   $ trim branch, 1 unit
xrt0n tn0 pd_n vss sky130_fd_pr__res_high_po w=1 l=31.89   $ trim branch, 1 unit

* bleeders
* 300 um at L = 0.35 keeps the bleeder saturated at the top of the pair's swing
* at ff_hot, about 0.2 V under vdd. 200 um went into triode there and pulled
* the high-range P1dB down to 1.13 Vpp. The drain adds about 55 fF to the
* 0.25 pF node.
xbleedp pd_p cmfb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.35 nf=60 ad=44 as=47 pd=330 ps=360   $ bleeder, saturated to vdd - 0.2 V
xbleedn pd_n cmfb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.35 nf=60 ad=44 as=47 pd=330 ps=360   $ bleeder, saturated to vdd - 0.2 V

* common-mode sense
* 20 kohm a side loads the 400 ohm output by 2%
xsensep pd_p cmsense vss sky130_fd_pr__res_high_po w=0.35 l=19.5   $ 20 kohm common-mode sense
xsensen pd_n cmsense vss sky130_fd_pr__res_high_po w=0.35 l=19.5   $ 20 kohm common-mode sense

* level shifters
* Both loop inputs are shifted down by matched followers so that a PMOS pair
* can compare them and its NMOS-loaded output can reach the bleeder gate,
* which falls to about 0.45 V at ss and -20 C.
* Each sits in its own p-well with its body at its source, because in overdrive
* the sensed common mode climbs to 1.8 V and more above a body at vss.
xshiftsense vdd cmsense shs shs sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.2 as=1.2 pd=8.6 ps=8.6   $ level shifter, 4 um
xshiftref vdd vcmref shr shr sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.2 as=1.2 pd=8.6 ps=8.6   $ level shifter, matched to xshiftsense
xwellss shs vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=25 perim=20   $ p-well of xshiftsense
xwellsr shr vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=25 perim=20   $ p-well of xshiftref
xshsinks shs nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6   $ about 40 uA at 10 uA/um
xshsinkr shr nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6   $ about 40 uA at 10 uA/um

* loop amplifier tail
xpbiassink pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6   $ about 40 uA into the tail diode
xpbiasdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6   $ loop tail reference
xcmtail cmtail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.8 as=3.5 pd=16 ps=24   $ loop tail, 3 times xpbiasdiode

* loop amplifier
xcmin cmmirror shs cmtail vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.5 as=4.3 pd=30 ps=36   $ loop pair, sense side
xcmref cmfb_out shr cmtail vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.5 as=4.3 pd=30 ps=36   $ loop pair, reference side
xcmdiode cmmirror cmmirror vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.5 as=4.3 pd=30 ps=36   $ mirror load diode
xcmload cmfb_out cmmirror vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.5 as=4.3 pd=30 ps=36   $ mirror load output

* loop compensation
* 1.5 pF to vdd sets the loop's dominant pole well below the 1.5 GHz output pole
xccomp cmfb_out vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27   $ 1.5 pF, dominant pole of the loop

* pin dividers
* Each pin reaches its gate through 28k against 100k to each rail, so the gate
* stays 0.18 vdd inside the rails.
xrangepin range rangeg vss sky130_fd_pr__res_high_po w=0.35 l=27.3   $ about 25 kohm from the pin
xrangetop vdd rangeg vss sky130_fd_pr__res_high_po w=0.35 l=99.6   $ about 92 kohm to vdd
xrangebot rangeg vss vss sky130_fd_pr__res_high_po w=0.35 l=99.6   $ about 92 kohm to vss
xtrim2pin trim2 trimg2 vss sky130_fd_pr__res_high_po w=0.35 l=27.3   $ about 25 kohm from the pin
xtrim2top vdd trimg2 vss sky130_fd_pr__res_high_po w=0.35 l=99.6   $ about 92 kohm to vdd
xtrim2bot trimg2 vss vss sky130_fd_pr__res_high_po w=0.35 l=99.6   $ about 92 kohm to vss
xtrim1pin trim1 trimg1 vss sky130_fd_pr__res_high_po w=0.35 l=27.3   $ about 25 kohm from the pin
xtrim1top vdd trimg1 vss sky130_fd_pr__res_high_po w=0.35 l=99.6   $ about 92 kohm to vdd
xtrim1bot trimg1 vss vss sky130_fd_pr__res_high_po w=0.35 l=99.6   $ about 92 kohm to vss
xtrim0pin trim0 trimg0 vss sky130_fd_pr__res_high_po w=0.35 l=27.3   $ about 25 kohm from the pin
xtrim0top vdd trimg0 vss sky130_fd_pr__res_high_po w=0.35 l=99.6   $ about 92 kohm to vdd
xtrim0bot trimg0 vss vss sky130_fd_pr__res_high_po w=0.35 l=99.6   $ about 92 kohm to vss

* wire estimates
cwpdp pd_p vss 20f
cwpdn pd_n vss 20f
cwsp sp vss 10f
cwsn sn vss 10f
cwrsw rsw vss 5f
cwfloor floor vss 5f
cwtp2 tp2 vss 3f
cwtn2 tn2 vss 3f
cwtp1 tp1 vss 3f
cwtn1 tn1 vss 3f
cwtp0 tp0 vss 3f
cwtn0 tn0 vss 3f
cwcmsense cmsense vss 5f
cwshs shs vss 5f
cwshr shr vss 5f
cwpbias pbias vss 5f
cwcmtail cmtail vss 5f
cwcmmirror cmmirror vss 5f
cwcmfbout cmfb_out vss 10f
cwcmfbgate cmfb_gate vss 20f
cwrangeg rangeg vss 10f
cwtrimg2 trimg2 vss 10f
cwtrimg1 trimg1 vss 10f
cwtrimg0 trimg0 vss 10f

.ends wilstack_input_pair
