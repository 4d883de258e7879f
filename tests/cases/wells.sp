* Well case for the peak-stress scan
Vdd vdd 0 {vdd}
Vddo vddo 0 {vddo}
Xdut vdd vddo wells

.subckt wells vdd vddo
* core p-well in a deep n-well on vdd
XNC cd cg cw cw sky130_fd_pr__nfet_01v8 w=1 l=0.15
XWC cw vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=4 perim=8
* output p-well in a deep n-well on vddo
XNO od og ow ow sky130_fd_pr__nfet_01v8 w=1 l=0.15
XWO ow vddo sky130_fd_pr__model__parasitic__diode_pw2dn area=4 perim=8
XDN 0 vddo sky130_fd_pr__model__parasitic__diode_ps2dn area=20 perim=18
* pfet in an n-well on vdd
XPC pd pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
* substrate devices in both domains
Xstack sd sg stack
Xbias bd md bg bias
.ends wells

.subckt stack d g
XN d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends stack

.subckt bias rd d g
XMRS rd g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM0 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends bias

.control
listing e > expanded.lst
quit
.endc
.end
