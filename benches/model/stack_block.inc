* Wilstack model bench, output stack with its bias tree

* stack and bias tree
* The stack's p-well ports are renamed, because the fixture's input sources
* already use src_p and src_n.
xstack lg_p lg_n outp outn ntail vddo 0 wsp wsn mid_p mid_n wilstack_output_stack
xbias iref nbias ntail vcmref vlg vdd vddo 0 wilstack_bias

* well junctions, as in the driver
xdwlp wsp vddo sky130_fd_pr__model__parasitic__diode_pw2dn area=250 perim=90
xdwln wsn vddo sky130_fd_pr__model__parasitic__diode_pw2dn area=250 perim=90
xdwp mid_p vddo sky130_fd_pr__model__parasitic__diode_pw2dn area=251 perim=65
xdwn mid_n vddo sky130_fd_pr__model__parasitic__diode_pw2dn area=251 perim=65
xdnw 0 vddo sky130_fd_pr__model__parasitic__diode_ps2dn area=2100 perim=190

* input pins idle
Vsp src_p 0 dc {vcm}
Vsn src_n 0 dc {vcm}

.control
set blockwells = (
+ xbias.xdwr:diodeint
+ xbias.xdnr:sky130_fd_pr__model__parasitic__diode_ps2dn_diode
+ xdwlp:diodeint
+ xdwln:diodeint
+ xdwp:diodeint
+ xdwn:diodeint
+ xdnw:sky130_fd_pr__model__parasitic__diode_ps2dn_diode
+ )
.endc
