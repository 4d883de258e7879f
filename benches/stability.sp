* Wilstack common-mode loop stability
.include cells/wilstack_input_pair.spice
.include cells/wilstack_cm_loop.spice
.include cells/wilstack_follower.spice
.include cells/wilstack_bias.spice
.include cells/wilstack_output_stack.spice
.include $ROOT/benches/fixture.inc

* driver with the common-mode loop brought out
* Same blocks and nets as the driver, with the amplifier output and the
* bleeder gates on separate ports so that the probes can break the loop there.
.subckt wilstack_open_loop inp inn outp outn range trim3 trim2 trim1 trim0 iref vdd vddo vss cmfb_out cmfb_gate
xpair inp inn pd_p pd_n rangeg trimg3 trimg2 trimg1 trimg0 cmfb_gate nbias vdd vss sp sn bsw wilstack_input_pair
xdwsp sp vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=292 perim=121
xdwsn sn vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=249 perim=94
xdwbsw bsw vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=138 perim=52
xdnwpair vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=1508 perim=158
xloop pd_p pd_n cmfb_out vcmref nbias range trim3 trim2 trim1 trim0 rangeg trimg3 trimg2 trimg1 trimg0 vdd vss wilstack_cm_loop
xfollow pd_p pd_n lg_p lg_n vlg nbias vdd vss wilstack_follower
xstack lg_p lg_n outp outn ntail vddo vss src_p src_n mid_p mid_n wilstack_output_stack
xdwlp src_p vddo sky130_fd_pr__model__parasitic__diode_pw2dn area=250 perim=90
xdwln src_n vddo sky130_fd_pr__model__parasitic__diode_pw2dn area=250 perim=90
xdwp mid_p vddo sky130_fd_pr__model__parasitic__diode_pw2dn area=251 perim=65
xdwn mid_n vddo sky130_fd_pr__model__parasitic__diode_pw2dn area=251 perim=65
xdnw vss vddo sky130_fd_pr__model__parasitic__diode_ps2dn area=2100 perim=190
xbias iref nbias ntail vcmref vlg vdd vddo vss wilstack_bias
.ends wilstack_open_loop

xdut inp inn outp outn range trim3 trim2 trim1 trim0 iref vdd vddo 0 cmfb_out cmfb_gate wilstack_open_loop

* inputs at the common mode
Vsp src_p 0 {vcm}
Vsn src_n 0 {vcm}

* break point probes
* The voltage probe adds v(cmfb_gate) - v(cmfb_out), the current probe injects
* into cmfb_out, and both sit at 0 V so the operating point is the closed loop.
Vprobe cmfb_gate cmfb_out dc 0 ac 1
Iprobe 0 cmfb_out dc 0 ac 0

.control
set noaskquit
foreach m $wellmodels
  altermod $m rs=0
end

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
