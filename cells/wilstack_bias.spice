* Wilstack bias tree

.subckt wilstack_bias iref nbias ntail vcmref vlg vdd vddo vss

* reference diode with its cascode
* 100 uA at 10 uA/um and L = 0.5 sets the density of every nbias sink
xm0 ref0 iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.5 as=2.9 pd=11 ps=22   $ reference diode, 10 uA/um
xmc0 iref vcas ref0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.5 as=2.9 pd=11 ps=22   $ cascode, same density as xm0

* gate line filter and decoupling
* The line is filtered outside the diode loop, so the loop keeps a single pole at iref.
xrnb iref nbias vss sky130_fd_pr__res_high_po w=1 l=30   $ about 10 kohm, with xcnb a 17 ns line filter
xcnb nbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF, decouples the 2.8 pF of sink gates

* cascode gate, 0.3 V over the diode drains
* A 10 uA/um diode on 15 kohm copies the cascodes' density and body bias, so each
* reference drain sits at the drop of the resistor (0.3 V), close to a sink's own Vds.
xmvc vcas vcas vcs vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6   $ 2 um at 10 uA/um, the cascodes' density
xrvc vcs vss vss sky130_fd_pr__res_high_po w=1 l=45   $ about 15 kohm, 0.3 V at 20 uA

* pmos mirror from vdd
* 100 uA into a 20 um diode, 5 uA/um; the sink stays below 1.2 V of Vds at 1.98 V
xmsp pgate nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.5 as=2.9 pd=11 ps=22   $ 100 uA into the pmos mirror
xmp0 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=21 ps=42   $ mirror diode, 5 uA/um
xmp2 vcas pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6   $ 20 uA for the cascode gate
xmp1 ntail pgate vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=29 as=32 pd=220 ps=240   $ 1 mA for the tail reference

* default bias while iref is absent
* xmds sinks a fixed current from dgate, xmdk returns a copy of the reference
* current to the same node, and xmdg supplies the difference, which xmdf copies
* four times into the reference diode. Without iref this holds the reference
* near 36 uA at 1.98 V, enough to keep every sink's drain off vdd. With iref
* present xmdk alone exceeds the sink, dgate rises to within 0.13 V of vdd and
* xmdf is cut off.
xrdr vdd dref vss sky130_fd_pr__res_high_po w=1 l=63   $ about 21 kohm, 55 uA at 1.98 V
xmdr dref dref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6   $ sink reference diode
xmds dsink dref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6   $ sink, 1:1 with xmdr, well under xmdk's 100 uA
xrds dgate dsink vss sky130_fd_pr__res_high_po w=1 l=18   $ about 6 kohm, keeps xmds under 1.6 V with dgate near vdd
xmdk dgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=21 ps=42   $ copy of xmp0, 100 uA with iref present
xmdg dgate dgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6   $ default diode
xmdf iref dgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.4 as=4.6 pd=18 ps=36   $ four times xmdg, loop gain of 4

* tail reference, 1 mA
* Same 20 uA/um as the tail sink, so the 24 mA tail is a ratio of 24.
xmt reft ntail vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=5 ad=7.3 as=8.7 pd=55 ps=66   $ 20 uA/um, 1/24 of the tail sink
xmct ntail vcas reft vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=16 pd=110 ps=120   $ cascode, keeps xmt at the sink's Vds

* common-mode reference, 108 uA on 3.9 kohm below vdd
* The 3 kohm under vcmref keeps the sink under 1.3 V of Vds at 1.98 V.
xrcm vdd vcmref vss sky130_fd_pr__res_high_po w=1 l=10.8   $ about 3.9 kohm, 0.42 V at 108 uA
xrcd vcmref cmsink vss sky130_fd_pr__res_high_po w=1 l=8.06   $ about 3 kohm, keeps xmscm under 1.3 V
xmscm cmsink nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.5 as=2.9 pd=11 ps=22   $ about 100 uA at 10 uA/um
xccm vdd vcmref sky130_fd_pr__cap_mim_m3_1 w=15 l=15   $ 0.45 pF, holds vcmref to vdd

* lower-gate replica, one leg at 1/120
* The replica sink fixes the leg current. The feed resistor always gives more, and
* the shunt takes the excess under control of the replica source, so vlg is set
* by the replica device and its R_D/2 copy, never by the feed.
xrfd vddo vlg vss sky130_fd_pr__res_high_po w=1 l=26.5   $ about 8.6 kohm feed, more than the replica needs
xmr vlg vlg reps repts sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.9 as=0.9 pd=6.6 ps=6.6   $ 1/120 of a 360 um lower device
xrrep reps repts vss sky130_fd_pr__res_high_po w=1 l=6.13   $ R_D/2 scaled to the replica
xmrs repts ntail vss vss sky130_fd_pr__nfet_01v8 w=5.67 l=0.5 ad=1.7 as=1.7 pd=11.9 ps=11.9   $ 113 uA, 1/120 of a 13.6 mA leg
xmsh vlg reps vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=7.3 pd=44 ps=58   $ shunt, takes the feed's excess
xcvlg vlg vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ 1 pF, holds vlg against the coupling

* replica p-well bleed
* With vdd down the replica sink is off. vddo's rise then couples the replica's
* source up to 0.76 V with the replica device off, and the shunt pulls vlg down
* to 0.3 V. The bleed keeps the replica device conducting, so vlg settles near
* 1.3 V, two gate-source drops over vss, and holds the lower gates there
* through R_b while the bias tree is down.
xrbl repts vss vss sky130_fd_pr__res_high_po w=0.35 l=210   $ about 210 kohm, 2.6 uA in use

* replica well diodes, deep n-well at vddo
xdwr repts vddo sky130_fd_pr__model__parasitic__diode_pw2dn area=40 perim=26   $ replica p-well, 8 x 5 um
xdnr vss vddo sky130_fd_pr__model__parasitic__diode_ps2dn area=100 perim=40   $ replica deep n-well, 10 x 10 um

* wire estimates
cwir iref vss 10f
cwnb nbias vss 20f
cwnt ntail vss 20f
cwvc vcas vss 10f
cwpg pgate vss 10f
cwdf dgate vss 5f
cwdr dref vss 5f
cwcm vcmref vss 10f
cwlg vlg vss 10f
cwrs reps vss 5f
cwrt repts vss 5f

.ends wilstack_bias
