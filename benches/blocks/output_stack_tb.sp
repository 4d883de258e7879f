Wilstack output stack with its bias tree

* supplies
vdd vdd 0 {vdd}
vddo vddo 0 {vddo}

* reference current with its source impedance
iref 0 iref 100u
riref iref 0 1meg
ciref iref 0 0.2p

xbias iref nbias ntail vcmref vlg vdd vddo 0 wilstack_bias
xstack lg_p lg_n outp outn ntail vddo 0 src_p src_n mid_p mid_n wilstack_output_stack

* the stack's well junctions, as in the driver
xdwlp src_p vddo sky130_fd_pr__model__parasitic__diode_pw2dn area=250 perim=90
xdwln src_n vddo sky130_fd_pr__model__parasitic__diode_pw2dn area=250 perim=90
xdwp mid_p vddo sky130_fd_pr__model__parasitic__diode_pw2dn area=251 perim=65
xdwn mid_n vddo sky130_fd_pr__model__parasitic__diode_pw2dn area=251 perim=65
xdnw 0 vddo sky130_fd_pr__model__parasitic__diode_ps2dn area=2100 perim=190

* line loads, 50 ohm to vddo with 0.5 pF
rlp vddo outp 50
rln vddo outn 50
clp outp 0 0.5p
cln outn 0 0.5p

* follower stand-in, 0.6 V and 40 ohm per side
vsp fp 0 dc 0.6 ac 0.5 sin(0.6 0 200e6)
vsn fn 0 dc 0.6 ac -0.5 sin(0.6 0 200e6 0 0 180)
rsp fp cp 40
rsn fn cn 40

* coupling caps and bias feeds, as in the follower block
xccp cp cpm sky130_fd_pr__cap_mim_m3_1 w=67 l=67
xccn cn cnm sky130_fd_pr__cap_mim_m3_1 w=67 l=67
vmp cpm lg_p 0
vmn cnm lg_n 0
xrbp vlg lg_p 0 sky130_fd_pr__res_high_po w=0.35 l=310
xrbn vlg lg_n 0 sky130_fd_pr__res_high_po w=0.35 l=310

* consumer gates on nbias
cnbload nbias 0 2.8p

.control

* zero the well diodes' series resistance, as the fixture explains
altermod xbias.xdwr:diodeint rs=0
altermod xbias.xdnr:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
altermod xdwlp:diodeint rs=0
altermod xdwln:diodeint rs=0
altermod xdwp:diodeint rs=0
altermod xdwn:diodeint rs=0
altermod xdnw:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
set fundamental = 200e6

* operating point
echo "output_stack_tb: operating point"
op
let out_dc = (v(outp)+v(outn))/2
let vddo_minus_out = v(vddo)-out_dc
let i_vddo_ma = -i(vddo)*1e3
let i_vdd_ma = -i(vdd)*1e3
print out_dc vddo_minus_out i_vddo_ma i_vdd_ma v(lg_p) v(xstack.tail) v(src_p) v(mid_p) v(xstack.ug_p) v(vlg)

* small-signal gain and bandwidth
echo "output_stack_tb: ac"
ac dec 40 1k 10g
let gstack = mag(v(outp)-v(outn))/mag(v(lg_p)-v(lg_n))
let gtotal = mag(v(outp)-v(outn))/mag(v(fp)-v(fn))
meas ac gain100 find gstack at=100e6
meas ac gtotal100 find gtotal at=100e6
let gnorm = gstack/gain100
meas ac f3db when gnorm=0.70710678 fall=last
let tnorm = gtotal/gtotal100
meas ac fhp when tnorm=0.70710678 rise=1
let cin = imag(i(vmp)/(v(lg_p)-v(lg_n))*2)/(2*pi*frequency)
meas ac cgate find cin at=100e6
let gain100_db = db(gain100)
let f3db_mhz = f3db/1e6
let fhp_mhz = fhp/1e6
let cgate_ff = cgate*1e15
echo "stack_gain = $&gain100 ($&gain100_db dB), drive-to-out $&gtotal100"
echo "stack_f3db_mhz = $&f3db_mhz"
echo "coupling_corner_mhz = $&fhp_mhz"
echo "lower_gate_cap_ff = $&cgate_ff"

* keep the ac figures for the transient runs
set gtotal100 = "$&gtotal100"

* compression at 200 MHz, 1 dB steps of drive
* The sweep vectors live in the const plot, which every later plot can read.
* Each transient's figures leave its plot as variables, and the plot is
* destroyed before the next step.
echo "output_stack_tb: p1db at 200 MHz"
setplot const
let steps = 24
let amp = 0.05*10^(vector(24)/20)
let gain_fund = vector(24)
let out_vpp = vector(24)
let k = 0
while k < steps
  let a = amp[k]
  alter @vsp[sin] = [ 0.6 $&a 200e6 0 0 0 ]
  alter @vsn[sin] = [ 0.6 $&a 200e6 0 0 180 ]
  tran 10p 40n 0 10p
  set tranplot = $curplot
  linearize v(outp) v(outn)
  set linplot = $curplot
  let n = length(time)
  let lo = n - 2501
  let hi = n - 2
  let y = v(outp)[lo,hi] - v(outn)[lo,hi]
  let tt = time[lo,hi]
  let c1 = 2*mean(y*sin(2*pi*200e6*tt))
  let s1 = 2*mean(y*cos(2*pi*200e6*tt))
  let fund = sqrt(c1^2+s1^2)
  set fund = "$&fund"
  setplot const
  destroy $linplot $tranplot
  let out_vpp[k] = 2*$fund
  let gain_fund[k] = $fund/(2*amp[k])
  let vpp = out_vpp[k]
  let g = gain_fund[k]
  echo "  drive $&a V a side: out $&vpp Vpp diff, gain $&g"
  let k = k + 1
end
let p1db = -1
let g0 = gain_fund[0]
let k = 1
while k < steps
  if p1db < 0
    if db(gain_fund[k]/g0) < -1
      let x = (db(gain_fund[k-1]/g0) + 1)/(db(gain_fund[k-1]/g0) - db(gain_fund[k]/g0))
      let p1db = out_vpp[k-1] + x*(out_vpp[k] - out_vpp[k-1])
    end
  end
  let k = k + 1
end
if p1db < 0
  echo "p1db_out_vpp not reached, gain falls by under 1 dB up to the last drive step"
else
  echo "p1db_out_vpp = $&p1db"
end

* third harmonic at 0.8 Vpp diff out, 100 MHz
echo "output_stack_tb: hd3 at 100 MHz"
let a_hd3 = 0.2/$gtotal100
let pass = 0
while pass < 2
  let a = a_hd3
  alter @vsp[sin] = [ 0.6 $&a 100e6 0 0 0 ]
  alter @vsn[sin] = [ 0.6 $&a 100e6 0 0 180 ]
  tran 10p 80n 0 10p
  set tranplot = $curplot
  linearize v(outp) v(outn)
  set linplot = $curplot
  let n = length(time)
  let lo = n - 5001
  let hi = n - 2
  let y = v(outp)[lo,hi] - v(outn)[lo,hi]
  let tt = time[lo,hi]
  let h1 = sqrt((2*mean(y*sin(2*pi*100e6*tt)))^2 + (2*mean(y*cos(2*pi*100e6*tt)))^2)
  let h3 = sqrt((2*mean(y*sin(6*pi*100e6*tt)))^2 + (2*mean(y*cos(6*pi*100e6*tt)))^2)
  set h1 = "$&h1"
  set h3 = "$&h3"
  setplot const
  destroy $linplot $tranplot
  let a_hd3 = a_hd3*0.4/$h1
  let vpp = 2*$h1
  let hd3 = db($h3/$h1)
  echo "  drive $&a V a side: out $&vpp Vpp diff, hd3 $&hd3 dBc"
  let pass = pass + 1
end
echo "hd3_dbc = $&hd3"
.endc
.end
