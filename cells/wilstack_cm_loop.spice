* Wilstack common-mode loop and pin dividers

.subckt wilstack_cm_loop pd_p pd_n cmfb_out vcmref nbias range trim2 trim1 trim0 rangeg trimg2 trimg1 trimg0 vdd vss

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
cwcmsense cmsense vss 5f
cwshs shs vss 5f
cwshr shr vss 5f
cwpbias pbias vss 5f
cwcmtail cmtail vss 5f
cwcmmirror cmmirror vss 5f
cwcmfbout cmfb_out vss 10f
cwrangeg rangeg vss 10f
cwtrimg2 trimg2 vss 10f
cwtrimg1 trimg1 vss 10f
cwtrimg0 trimg0 vss 10f

.ends wilstack_cm_loop
