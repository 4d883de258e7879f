* Wilstack followers

.subckt wilstack_follower in_p in_n out_p out_n vlg nbias vdd vss

* drain feeds
* 100 ohm at 2.5 mA drops 0.25 V, so a follower whose source is pulled low in
* overdrive never sees the whole rail across drain and source (R11).
xrdp vdd dfp vss sky130_fd_pr__res_high_po w=5.73 l=0.5         $ about 100 ohm, w for 2.5 mA
xrdn vdd dfn vss sky130_fd_pr__res_high_po w=5.73 l=0.5         $ about 100 ohm, w for 2.5 mA
xcdp dfp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.8 pF, drain bypass above 1 GHz
xcdn dfn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30               $ 1.8 pF, drain bypass above 1 GHz

* followers, body at source in own p-wells
* 2.5 mA at 10 uA/um keeps Vgs near 0.80 V at ss_cold, so the sink keeps
* 0.15 V at the negative peak; gm of about 33 mS puts the output pole above 5 GHz.
xmfp dfp in_p sp sp sky130_fd_pr__nfet_01v8 w=250 l=0.15 nf=25 ad=37 as=37 pd=270 ps=270   $ 250 um at 10 uA/um
xmfn dfn in_n sn sn sky130_fd_pr__nfet_01v8 w=250 l=0.15 nf=25 ad=37 as=37 pd=270 ps=270   $ 250 um at 10 uA/um
xwfp sp vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=250 perim=70     $ p-well of xmfp
xwfn sn vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=250 perim=70     $ p-well of xmfn
xsub vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=900 perim=120   $ deep n-well of both

* sinks from nbias
xmsp sp nbias vss vss sky130_fd_pr__nfet_01v8 w=250 l=0.5 nf=25 ad=37 as=37 pd=270 ps=270   $ 250 um at 10 uA/um gives 2.5 mA
xmsn sn nbias vss vss sky130_fd_pr__nfet_01v8 w=250 l=0.5 nf=25 ad=37 as=37 pd=270 ps=270   $ 250 um at 10 uA/um gives 2.5 mA

* source floors
* When the range toggles under overdrive, the pair drain falls faster than C_c
* lets the source follow, the follower turns off and its sink pulls the source
* down while the drain sits at vdd. The follower read 1.83 V drain to source at
* ss_cold. A clamp from the drain feed, its gate at 0.47 vdd, conducts once the
* source falls, and its current through the 100 ohm feed pulls the drain down.
* At ss_cold the source still reaches 0.07 V, but the feed sits at 1.82 V.
xclp dfp fclamp sp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=6 as=6 pd=46 ps=46   $ source floor, 40 um pulls the feed 0.17 V down at ss_cold
xcln dfn fclamp sn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=6 as=6 pd=46 ps=46   $ source floor, 40 um pulls the feed 0.17 V down at ss_cold
xrfct vdd fclamp vss sky130_fd_pr__res_high_po w=0.35 l=45   $ about 42 kohm, floor gate at 0.47 vdd
xrfcb fclamp vss vss sky130_fd_pr__res_high_po w=0.35 l=40   $ about 37 kohm
xcfc fclamp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ 0.97 pF, holds the floor gate against the clamps' Cgd

* source bleeds
* With vdd down the sinks are off and C_c lifts each source as the lower gate
* rises with vddo. The bleed holds the source under 0.17 V in a 10 us vddo ramp,
* below the 0.27 V of forward bias on the p-well diode where ngspice's sidewall
* charge stops the transient on 'timestep too small'.
xrlp sp vss vss sky130_fd_pr__res_high_po w=0.35 l=52   $ about 53 kohm, 18 uA in use
xrln sn vss vss sky130_fd_pr__res_high_po w=0.35 l=52   $ about 53 kohm, 18 uA in use

* coupling into the lower gates
* C_c is about 24 times the lower gate capacitance. R_b with C_c puts the
* coupling corner near 0.07 MHz at ff_cold, so the gain at 1 MHz is within
* 0.03 dB of the mid band and a PRBS7 run of seven bits droops under 0.5%.
* At 48 kohm the corner sat near 0.45 MHz and cost 0.35 dB at 1 MHz.
* The gate draws no current, so R_b drops nothing.
xccp sp out_p sky130_fd_pr__cap_mim_m3_1 w=67 l=67               $ C_c, 9.0 pF
xccn sn out_n sky130_fd_pr__cap_mim_m3_1 w=67 l=67               $ C_c, 9.0 pF
xrbp vlg out_p vss sky130_fd_pr__res_high_po w=0.35 l=310        $ R_b, about 300 kohm
xrbn vlg out_n vss sky130_fd_pr__res_high_po w=0.35 l=310        $ R_b, about 300 kohm

* wire estimates
* The gate route from the drawn pair's outputs is at least 20 fF a side.
cwip in_p vss 30f
cwin in_n vss 30f
cwsp sp vss 20f
cwsn sn vss 20f
cwop out_p vss 20f
cwon out_n vss 20f
cwfc fclamp vss 5f

.ends wilstack_follower
