* Common-mode loop stability

* supplies and bias stand-ins
Vdd vdd 0 {vdd}
Ibias vdd nb 100u
xbiasdiode nb nb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
Vcmref vcmref 0 {vdd-0.42}

* pins, nominal trim code 011, high range
Vrange range 0 {vdd}
Vtrim2 trim2 0 0
Vtrim1 trim1 0 {vdd}
Vtrim0 trim0 0 {vdd}

* inputs at the common mode from 50 ohm
Vsrcp srcp 0 1.3
Vsrcn srcn 0 1.3
Rsrcp srcp inp 50
Rsrcn srcn inn 50

* pair with follower loads, loop broken at the bleeder gate
x1 inp inn pd_p pd_n range trim2 trim1 trim0 cmfb_out cmfb_gate nb vcmref vdd 0 wilstack_input_pair
Cloadp pd_p 0 50f
Cloadn pd_n 0 50f

* break point probes
* The voltage probe adds v(cmfb_gate) - v(cmfb_out), the current probe injects
* into cmfb_out, and both sit at 0 V so the operating point is the closed loop.
Vprobe cmfb_gate cmfb_out dc 0 ac 1
Iprobe 0 cmfb_out dc 0 ac 0

.control
set noaskquit

* inject voltage
ac dec 40 1e3 20e9
let tv = -v(cmfb_out)/v(cmfb_gate)
let tvkeep = tv
setplot const
let freqkeep = ac1.frequency
setplot ac1

* inject current
alter @Vprobe[acmag] = 0
alter @Iprobe[acmag] = 1
ac dec 40 1e3 20e9
let iload = -i(Vprobe)
let ti = (1 - iload)/iload
let tv = ac1.tvkeep

* combine by Middlebrook's formula
let loop = (tv*ti - 1)/(tv + ti + 2)
let loopmag = mag(loop)
let loopdb = db(loop)
let loopphase = 180*cph(loop)/pi
meas ac ugf when loopmag=1 fall=1
meas ac phase_at_ugf find loopphase when loopmag=1 fall=1
meas ac dcgain find loopdb at=1e3
let pm = 180 + phase_at_ugf
let ugf_mhz = ugf/1e6
echo "cmfb_phase_margin_deg = $&pm"
echo "cmfb_unity_gain_mhz = $&ugf_mhz"
echo "cmfb_dc_loop_gain_db = $&dcgain"
.endc
.end
