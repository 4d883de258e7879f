* Leaf cells for the hierarchy case

.subckt stage d g s sub top
XN d g s sub sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58    $ continued parameters
Xinner d g2 top deep Inner
R1 g g2 1k
xbias g2 0 sub sky130_fd_pr__res_high_po w=0.35 l=2
.ends stage

.subckt inner x y hi well
XP x y hi well sky130_fd_pr__pfet_01v8 w = 2 l = 0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XD pwell well sky130_fd_pr__model__parasitic__diode_pw2dn area=4 perim=8
XS 0 well sky130_fd_pr__model__parasitic__diode_ps2dn area=20 perim=18
Xcap y pwell sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Cy y 0 5f
.ends inner
