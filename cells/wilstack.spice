* Wilstack driver

.subckt wilstack inp inn outp outn range trim3 trim2 trim1 trim0 iref vdd vddo vss

* input pair
* The pair is drawn too. Its isolated p-wells are tied to the sources (sp,
* sn) and its deep n-well to vdd, and their junctions sit here. Sizes are
* the drawn wells, summed over the p-wells of each net.
xpair inp inn pd_p pd_n rangeg trimg3 trimg2 trimg1 trimg0 cmfb nbias vdd vss sp sn bsw wilstack_input_pair
xdwsp sp vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=292 perim=121   $ three p-wells: two input halves, floor
xdwsn sn vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=249 perim=94   $ two p-wells: input halves, floor
xdwbsw bsw vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=138 perim=52   $ range switch p-well
xdnwpair vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=1508 perim=158   $ deep n-well under all six, 47.2 x 31.9 um

* common-mode loop and pin dividers
* The stability testbench breaks the loop on the wire cmfb between these two.
xloop pd_p pd_n cmfb vcmref nbias range trim3 trim2 trim1 trim0 rangeg trimg3 trimg2 trimg1 trimg0 vdd vss wilstack_cm_loop

* followers and coupling into the lower gates
xfollow pd_p pd_n lg_p lg_n vlg nbias vdd vss wilstack_follower

* stacked output legs
* The stack is drawn, and Magic extracts no well diodes, so its p-wells
* (src_p, src_n, mid_p, mid_n) and its deep n-well (on vddo) are ports and
* their junctions sit here. Sizes are the drawn wells.
xstack lg_p lg_n outp outn ntail vddo vss src_p src_n mid_p mid_n wilstack_output_stack
xdwlp src_p vddo sky130_fd_pr__model__parasitic__diode_pw2dn area=250 perim=90   $ two lower p-wells, 10.3 x 12.1 um each
xdwln src_n vddo sky130_fd_pr__model__parasitic__diode_pw2dn area=250 perim=90   $ two lower p-wells, 10.3 x 12.1 um each
xdwp mid_p vddo sky130_fd_pr__model__parasitic__diode_pw2dn area=251 perim=65   $ upper p-well, 19.6 x 12.8 um
xdwn mid_n vddo sky130_fd_pr__model__parasitic__diode_pw2dn area=251 perim=65   $ upper p-well, 19.6 x 12.8 um
xdnw vss vddo sky130_fd_pr__model__parasitic__diode_ps2dn area=2100 perim=190   $ deep n-well under all six, 60.3 x 34.8 um

* bias tree
xbias iref nbias ntail vcmref vlg vdd vddo vss wilstack_bias

.ends wilstack
