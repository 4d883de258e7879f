* Wilstack common-mode loop and pin dividers

.subckt wilstack_cm_loop pd_p pd_n cmfb_out vcmref nbias range trim3 trim2 trim1 trim0 rangeg trimg3 trimg2 trimg1 trimg0 vdd vss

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

* range pin
* The range switch's source sits near 0.5 V, so its gate can take the pin's
* full swing. A pull-down holds an open pin in the low range, and the gate
* reaches 0.91 vdd with the pin high.
xrangepin range rangeg vss sky130_fd_pr__res_high_po w=0.35 l=27.3   $ about 25 kohm from the pin
xrangebot rangeg vss vss sky130_fd_pr__res_high_po w=0.35 l=270   $ about 250 kohm pull-down, open pin is the low range

* trim pins
* The trim switches are PMOS with their sources at vdd, so a gate at vss would
* put the whole rail across them, and each gate stays at least 0.25 V above vss
* at 1.98 V. An open pin reads as code 0111, the middle of the table. trim2 to
* trim0 are pulled up, which turns their switches off, and a pin driven low
* puts the gate at 0.2 vdd.
xtrim2pin trim2 trimg2 vss sky130_fd_pr__res_high_po w=0.35 l=27.3   $ about 25 kohm from the pin
xtrim2top vdd trimg2 vss sky130_fd_pr__res_high_po w=0.35 l=107   $ about 100 kohm pull-up
xtrim1pin trim1 trimg1 vss sky130_fd_pr__res_high_po w=0.35 l=27.3   $ about 25 kohm from the pin
xtrim1top vdd trimg1 vss sky130_fd_pr__res_high_po w=0.35 l=107   $ about 100 kohm pull-up
xtrim0pin trim0 trimg0 vss sky130_fd_pr__res_high_po w=0.35 l=27.3   $ about 25 kohm from the pin
xtrim0top vdd trimg0 vss sky130_fd_pr__res_high_po w=0.35 l=107   $ about 100 kohm pull-up

* trim3, open reads 0
* No resistor divider can hold an open pin low enough to turn the switch on at
* 1.62 V, keep a low pin 0.25 V above vss at 1.98 V and still let a high pin
* turn it off. The pull-down takes the open pin low, and a clamp follower
* sources current once the gate falls under about 0.45 V at 1.98 V. At 1.62 V
* the gate may fall further, which is inside the rating. With the clamp off,
* its drain sat on vdd through xrclampd, and coupling lifted that junction
* 0.2 mV past vdd in overdrive, so a bleed holds the drain inside the rail.
xtrim3pin trim3 trimg3 vss sky130_fd_pr__res_high_po w=0.35 l=27.3   $ about 25 kohm from the pin
xtrim3bot trimg3 vss vss sky130_fd_pr__res_high_po w=0.35 l=270   $ about 250 kohm pull-down, open pin reads 0
xclamp3 clampd clampg trimg3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6   $ clamp follower, 14 uA with the pin low
xrclampd vdd clampd vss sky130_fd_pr__res_high_po w=0.35 l=43   $ about 40 kohm, takes 0.5 V off the clamp's drain to source
xrclampl clampd vss vss sky130_fd_pr__res_high_po w=0.35 l=430   $ about 400 kohm, holds the idle drain 0.18 V under vdd
xrclampt vdd clampg vss sky130_fd_pr__res_high_po w=0.35 l=73   $ about 68 kohm, clamp gate at 0.6 vdd
xrclampb clampg vss vss sky130_fd_pr__res_high_po w=0.35 l=107   $ about 100 kohm

* wire estimates
* The sense route from the pair's outputs is about 10 fF a side.
cwpdp pd_p vss 10f
cwpdn pd_n vss 10f
cwcmsense cmsense vss 5f
cwshs shs vss 5f
cwshr shr vss 5f
cwpbias pbias vss 5f
cwcmtail cmtail vss 5f
cwcmmirror cmmirror vss 5f
cwcmfbout cmfb_out vss 10f
cwrangeg rangeg vss 10f
cwtrimg3 trimg3 vss 10f
cwclampg clampg vss 5f
cwtrimg2 trimg2 vss 10f
cwtrimg1 trimg1 vss 10f
cwtrimg0 trimg0 vss 10f

.ends wilstack_cm_loop
