* Input pair full-scale linearity

* supplies and bias stand-ins
Vdd vdd 0 {vdd}
Ibias vdd nb 100u
xbiasdiode nb nb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
Vcmref vcmref 0 {vdd-0.42}

* pins, trim code 0111, low range
.param range_pin=0
Vrange range 0 {range_pin}
Vtrim3 trim3 0 0
Vtrim2 trim2 0 {vdd}
Vtrim1 trim1 0 {vdd}
Vtrim0 trim0 0 {vdd}

* inputs from 50 ohm at 100 MHz
Vsrcp srcp 0 dc 1.3 sin(1.3 0.03 100e6 0 0 0)
Vsrcn srcn 0 dc 1.3 sin(1.3 0.03 100e6 0 0 180)
Rsrcp srcp inp 50
Rsrcn srcn inn 50

* pair with follower loads
x1 inp inn pd_p pd_n rangeg trimg3 trimg2 trimg1 trimg0 cmfb nb vdd 0 sp sn bsw wilstack_input_pair
xloop pd_p pd_n cmfb vcmref nb range trim3 trim2 trim1 trim0 rangeg trimg3 trimg2 trimg1 trimg0 vdd 0 wilstack_cm_loop
Cloadp pd_p 0 50f
Cloadn pd_n 0 50f

* the pair's well junctions, as in the driver
xdwsp sp vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=292 perim=121
xdwsn sn vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=249 perim=94
xdwbsw bsw vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=138 perim=52
xdnwpair 0 vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=1508 perim=158

.options interp

.control
set noaskquit

* zero the well diodes' series resistance, as the fixture explains
altermod xdwsp:diodeint rs=0
altermod xdwsn:diodeint rs=0
altermod xdwbsw:diodeint rs=0
altermod xloop.xwellss:diodeint rs=0
altermod xloop.xwellsr:diodeint rs=0
altermod xdnwpair:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0

* small signal reference, 0.03 V a side
tran 5p 80n 60n
let vout = v(pd_p) - v(pd_n)
let phase = 2*pi*100e6*time
let first = 2*sqrt(mean(vout*cos(phase))^2 + mean(vout*sin(phase))^2)
let gsmall = first/0.06
echo "small-signal gain $&gsmall"
set gref = "$&gsmall"

* full scale, 0.30 V a side
alter @Vsrcp[sin] = [ 1.3 0.3 100e6 0 0 0 ]
alter @Vsrcn[sin] = [ 1.3 0.3 100e6 0 0 180 ]
tran 5p 80n 60n
let sourcemin = vecmin(v(sp))
let vdsmin = vecmin(v(pd_p) - v(sp))
let vout = v(pd_p) - v(pd_n)
let phase = 2*pi*100e6*time
let first = 2*sqrt(mean(vout*cos(phase))^2 + mean(vout*sin(phase))^2)
let third = 2*sqrt(mean(vout*cos(3*phase))^2 + mean(vout*sin(3*phase))^2)
let gfull = first/0.6
let compression_db = 20*log10($gref/gfull)
let hd3_dbc = 20*log10(third/first)
let outpp = 2*first
echo "full-scale gain $&gfull, compression $&compression_db dB, hd3 $&hd3_dbc dBc, fundamental $&outpp Vpp"
echo "pair source minimum $&sourcemin V, pair drain-source minimum $&vdsmin V"
.endc
.end
