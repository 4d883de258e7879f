* Wilstack driver

.subckt wilstack inp inn outp outn range trim2 trim1 trim0 iref vdd vddo vss

* input pair and its common-mode loop
* The loop's amplifier output and the bleeder gates are separate ports, joined
* here, so that the stability testbench can break the loop at this wire.
xpair inp inn pd_p pd_n range trim2 trim1 trim0 cmfb cmfb nbias vcmref vdd vss wilstack_input_pair

* followers and coupling into the lower gates
xfollow pd_p pd_n lg_p lg_n vlg nbias vdd vss wilstack_follower

* stacked output legs
* The stack is drawn, and Magic extracts no well diodes, so its p-wells
* (tail, mid_p, mid_n) and its deep n-well (on vddo) are ports and their
* junctions sit here. Sizes are the drawn wells.
xstack lg_p lg_n outp outn ntail vddo vss tail mid_p mid_n wilstack_output_stack
xdwl tail vddo sky130_fd_pr__model__parasitic__diode_pw2dn area=718 perim=138   $ lower p-well, 56.2 x 12.8 um
xdwp mid_p vddo sky130_fd_pr__model__parasitic__diode_pw2dn area=251 perim=65   $ upper p-well, 19.6 x 12.8 um
xdwn mid_n vddo sky130_fd_pr__model__parasitic__diode_pw2dn area=251 perim=65   $ upper p-well, 19.6 x 12.8 um
xdnw vss vddo sky130_fd_pr__model__parasitic__diode_ps2dn area=2144 perim=192   $ deep n-well under all three, 61.0 x 35.1 um

* bias tree
xbias iref nbias ntail vcmref vlg vdd vddo vss wilstack_bias

.ends wilstack
