Wilstack follower into the output stack

* drive the supplies
vdd vdd 0 {vdd}
vddo vddo 0 {vddo}

* bias the sinks with 100 uA into a diode at their density
ibias vdd nbf 100u
xnbdiode nbf nbf 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6

* feed the stack tail and vlg from the bias tree
iref 0 iref 100u
riref iref 0 1meg
ciref iref 0 0.2p
xbias iref nbias ntail vcmref vlg vdd vddo 0 wilstack_bias
cnbload nbias 0 2.8p

* stand in for the pair, 0.42 V under vdd and 400 ohm a side
vsp pd_p 0 dc {vdd-0.42} ac 0.5 sin({vdd-0.42} 0 200e6)
vsn pd_n 0 dc {vdd-0.42} ac -0.5 sin({vdd-0.42} 0 200e6 0 0 180)
rsp pd_p in_p 400
rsn pd_n in_n 400

* load the follower with the stack and the lines
* The follower's vlg is the bias tree's replica output, as in the driver, so
* no separate 1.5 V feed is added.
xfollow in_p in_n lg_p lg_n vlg nbf vdd 0 wilstack_follower
xstack lg_p lg_n outp outn ntail vddo 0 src_p src_n mid_p mid_n wilstack_output_stack

* the stack's well junctions, as in the driver
xdwlp src_p vddo sky130_fd_pr__model__parasitic__diode_pw2dn area=250 perim=90
xdwln src_n vddo sky130_fd_pr__model__parasitic__diode_pw2dn area=250 perim=90
xdwp mid_p vddo sky130_fd_pr__model__parasitic__diode_pw2dn area=251 perim=65
xdwn mid_n vddo sky130_fd_pr__model__parasitic__diode_pw2dn area=251 perim=65
xdnw 0 vddo sky130_fd_pr__model__parasitic__diode_ps2dn area=2100 perim=190
rlp vddo outp 50
rln vddo outn 50
clp outp 0 0.5p
cln outn 0 0.5p

.csparam vcm={vdd-0.42}

.control

* zero the well diodes' series resistance
* Without it every transient needs about ten Newton steps a point and can stop
* on 'timestep too small'. Repeat after any reset.
altermod xfollow.xwfp:diodeint rs=0
altermod xfollow.xwfn:diodeint rs=0
altermod xfollow.xsub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
altermod xbias.xdwr:diodeint rs=0
altermod xbias.xdnr:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
altermod xdwlp:diodeint rs=0
altermod xdwln:diodeint rs=0
altermod xdwp:diodeint rs=0
altermod xdwn:diodeint rs=0
altermod xdnw:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0

* take the operating point
echo "follower_tb: operating point"
op
let source_v = v(xfollow.sp)
let source_n_v = v(xfollow.sn)
let gate_source_v = v(in_p)-v(xfollow.sp)
let drain_source_v = v(xfollow.dfp)-v(xfollow.sp)
let sink_ma = @m.xfollow.xmsp.msky130_fd_pr__nfet_01v8[id]*1e3
let i_vdd_ma = -i(vdd)*1e3
let i_vddo_ma = -i(vddo)*1e3
let out_dc = (v(outp)+v(outn))/2
print v(in_p) v(xfollow.dfp) v(lg_p) v(vlg) v(xstack.tail) out_dc i_vdd_ma i_vddo_ma
echo "follower_source_v = $&source_v (n side $&source_n_v)"
echo "follower_sink_ma = $&sink_ma"
echo "follower_vgs_v = $&gate_source_v, follower_vds_v = $&drain_source_v"

* measure gain and bandwidth
echo "follower_tb: ac"
ac dec 40 1k 20g
let gfollow = mag(v(lg_p)-v(lg_n))/mag(v(in_p)-v(in_n))
let gdrive = mag(v(outp)-v(outn))/mag(v(pd_p)-v(pd_n))
meas ac gain100 find gfollow at=100e6
meas ac gdrive100 find gdrive at=100e6
let gnorm = gfollow/gain100
meas ac fhigh when gnorm=0.70710678 fall=last
meas ac flow when gnorm=0.70710678 rise=1
let gain100_db = db(gain100)
let fhigh_mhz = fhigh/1e6
let flow_mhz = flow/1e6
echo "follower_gain = $&gain100 ($&gain100_db dB), source-to-out $&gdrive100"
echo "follower_f3db_mhz = $&fhigh_mhz"
echo "coupling_corner_mhz = $&flow_mhz"
set gdrive100 = "$&gdrive100"

* drive full scale at 200 MHz, 1.2 Vpp differential at the stack output
echo "follower_tb: full scale at 200 MHz"
setplot const
let a = 1.2/(4*$gdrive100)
alter @vsp[sin] = [ $&vcm $&a 200e6 0 0 0 ]
alter @vsn[sin] = [ $&vcm $&a 200e6 0 0 180 ]
tran 10p 40n 0 10p
let vds_p = v(xfollow.dfp)-v(xfollow.sp)
let vds_n = v(xfollow.dfn)-v(xfollow.sn)
meas tran vdsp_max max vds_p from=20n to=40n
meas tran vdsn_max max vds_n from=20n to=40n
meas tran srcp_min min v(xfollow.sp) from=20n to=40n
meas tran srcn_min min v(xfollow.sn) from=20n to=40n
let vds_peak = (vdsp_max + vdsn_max + abs(vdsp_max - vdsn_max))/2
let source_min = (srcp_min + srcn_min - abs(srcp_min - srcn_min))/2
set vds_peak = "$&vds_peak"
set source_min = "$&source_min"
linearize v(outp) v(outn) v(lg_p) v(lg_n)
let n = length(time)
let lo = n - 2001
let hi = n - 2
let tt = time[lo,hi]
let y = v(outp)[lo,hi] - v(outn)[lo,hi]
let g = v(lg_p)[lo,hi] - v(lg_n)[lo,hi]
let out_vpp = 4*sqrt(mean(y*sin(2*pi*200e6*tt))^2 + mean(y*cos(2*pi*200e6*tt))^2)
let gate_vpp = 4*sqrt(mean(g*sin(2*pi*200e6*tt))^2 + mean(g*cos(2*pi*200e6*tt))^2)
let source_vpp = 4*a
echo "drive $&source_vpp Vpp diff at the sources, lower gates $&gate_vpp Vpp diff, out $&out_vpp Vpp diff"
echo "follower_vds_peak_v = $vds_peak"
echo "follower_source_min_v = $source_min"
.endc
.end
