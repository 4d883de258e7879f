* Input pair block testbench

* supplies and bias stand-ins
Vdd vdd 0 {vdd}
Ibias vdd nb 100u
xbiasdiode nb nb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
Vcmref vcmref 0 {vdd-0.42}

* pins, trim code 0111, high range
Vrange range 0 dc {vdd} pwl(0 {vdd} 15n {vdd} 16n {vdd} 45n {vdd} 46n {vdd})
Vtrim3 trim3 0 dc 0 pwl(0 0 30n 0 31n 0)
Vtrim2 trim2 0 dc {vdd} pwl(0 {vdd} 30n {vdd} 31n {vdd})
Vtrim1 trim1 0 dc {vdd} pwl(0 {vdd} 30n {vdd} 31n {vdd})
Vtrim0 trim0 0 dc {vdd} pwl(0 {vdd} 30n {vdd} 31n {vdd})

* inputs from 50 ohm, common mode 1.30 V
Vsrcp srcp 0 dc 1.3 ac 0.5 sin(1.3 0 200e6 0 0 0)
Vsrcn srcn 0 dc 1.3 ac -0.5 sin(1.3 0 200e6 0 0 180)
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

.csparam vdd_v={vdd}

.control
set noaskquit

* zero the well diodes' series resistance, as the fixture explains
altermod xdwsp:diodeint rs=0
altermod xdwsn:diodeint rs=0
altermod xdwbsw:diodeint rs=0
altermod xloop.xwellss:diodeint rs=0
altermod xloop.xwellsr:diodeint rs=0
altermod xdnwpair:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0

* operating point and small signal, per range
foreach rng 1 0
  if $rng = 1
    alter Vrange dc = $&vdd_v
    set rname = high
  else
    alter Vrange dc = 0
    set rname = low
  end
  op
  let cm_err = (v(pd_p) + v(pd_n))/2 - v(vcmref)
  let idd = -i(Vdd)
  let vsrc = v(sp)
  echo "range $rname : pair output common mode error $&cm_err V, vdd current $&idd A, pair source $&vsrc V"
  ac dec 40 1e6 50e9
  let gain = mag(v(pd_p) - v(pd_n))
  meas ac g100 find gain at=100e6
  let gnorm = gain/g100
  meas ac f3db when gnorm=0.7071 fall=last
  let g100db = 20*log10(g100)
  echo "range $rname : gain $&g100 ($&g100db dB) at 100 MHz, -3 dB at $&f3db Hz"
  destroy all
end

* trim codes, high range
alter Vrange dc = $&vdd_v
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3 = floor($code/8)
  let b2 = floor(($code - 8*b3)/4)
  let b1 = floor(($code - 8*b3 - 4*b2)/2)
  let b0 = $code - 8*b3 - 4*b2 - 2*b1
  let v3 = b3*vdd_v
  let v2 = b2*vdd_v
  let v1 = b1*vdd_v
  let v0 = b0*vdd_v
  alter Vtrim3 dc = $&v3
  alter Vtrim2 dc = $&v2
  alter Vtrim1 dc = $&v1
  alter Vtrim0 dc = $&v0
  op
  let cm_err = (v(pd_p) + v(pd_n))/2 - v(vcmref)
  echo "trim code $code: common mode error $&cm_err V"
  ac lin 1 100e6 100e6
  let gain = mag(v(pd_p) - v(pd_n))
  let gdb = 20*log10(gain)
  echo "trim code $code: gain_high $&gain ($&gdb dB)"
end

* overdrive: 1.0 V a side at 200 MHz, trim 0000 then 1111, range toggled
alter @Vsrcp[sin] = [ 1.3 1.0 200e6 0 0 0 ]
alter @Vsrcn[sin] = [ 1.3 1.0 200e6 0 0 180 ]
let vhi = vdd_v
alter @Vrange[pwl] = [ 0 0 15n 0 16n $&vhi 45n $&vhi 46n 0 ]
alter @Vtrim3[pwl] = [ 0 0 30n 0 31n $&vhi ]
alter @Vtrim2[pwl] = [ 0 0 30n 0 31n $&vhi ]
alter @Vtrim1[pwl] = [ 0 0 30n 0 31n $&vhi ]
alter @Vtrim0[pwl] = [ 0 0 30n 0 31n $&vhi ]
tran 5p 60n
let vinmin = vecmin(v(inp))
let vinmax = vecmax(v(inp))
echo "overdrive: inp from $&vinmin to $&vinmax V"

* worst terminal voltages, per device group
let s1a = vecmax(abs(v(inp)-v(sp)))
let s1b = vecmax(abs(v(inp)-v(pd_p)))
let s1c = vecmax(abs(v(pd_p)-v(sp)))
let s1d = vecmax(abs(v(inp)-v(sp)))
let s2a = vecmax(abs(v(inn)-v(sn)))
let s2b = vecmax(abs(v(inn)-v(pd_n)))
let s2c = vecmax(abs(v(pd_n)-v(sn)))
let s2d = vecmax(abs(v(inn)-v(sn)))
let worst = 0
let worst = (worst + s1a + abs(worst - s1a))/2
let worst = (worst + s1b + abs(worst - s1b))/2
let worst = (worst + s1c + abs(worst - s1c))/2
let worst = (worst + s1d + abs(worst - s1d))/2
let worst = (worst + s2a + abs(worst - s2a))/2
let worst = (worst + s2b + abs(worst - s2b))/2
let worst = (worst + s2c + abs(worst - s2c))/2
let worst = (worst + s2d + abs(worst - s2d))/2
echo "stress_input_v = $&worst"

let s1a = vecmax(abs(v(nb)-0))
let s1b = vecmax(abs(v(nb)-v(sp)))
let s1c = vecmax(abs(v(sp)-0))
let s1d = vecmax(abs(v(nb)-0))
let s2a = vecmax(abs(v(nb)-0))
let s2b = vecmax(abs(v(nb)-v(sn)))
let s2c = vecmax(abs(v(sn)-0))
let s2d = vecmax(abs(v(nb)-0))
let worst = 0
let worst = (worst + s1a + abs(worst - s1a))/2
let worst = (worst + s1b + abs(worst - s1b))/2
let worst = (worst + s1c + abs(worst - s1c))/2
let worst = (worst + s1d + abs(worst - s1d))/2
let worst = (worst + s2a + abs(worst - s2a))/2
let worst = (worst + s2b + abs(worst - s2b))/2
let worst = (worst + s2c + abs(worst - s2c))/2
let worst = (worst + s2d + abs(worst - s2d))/2
echo "stress_sink_v = $&worst"

let s1a = vecmax(abs(v(x1.floor)-v(sp)))
let s1b = vecmax(abs(v(x1.floor)-v(pd_p)))
let s1c = vecmax(abs(v(pd_p)-v(sp)))
let s1d = vecmax(abs(v(x1.floor)-v(sp)))
let s2a = vecmax(abs(v(x1.floor)-v(sn)))
let s2b = vecmax(abs(v(x1.floor)-v(pd_n)))
let s2c = vecmax(abs(v(pd_n)-v(sn)))
let s2d = vecmax(abs(v(x1.floor)-v(sn)))
let worst = 0
let worst = (worst + s1a + abs(worst - s1a))/2
let worst = (worst + s1b + abs(worst - s1b))/2
let worst = (worst + s1c + abs(worst - s1c))/2
let worst = (worst + s1d + abs(worst - s1d))/2
let worst = (worst + s2a + abs(worst - s2a))/2
let worst = (worst + s2b + abs(worst - s2b))/2
let worst = (worst + s2c + abs(worst - s2c))/2
let worst = (worst + s2d + abs(worst - s2d))/2
echo "stress_floor_v = $&worst"

let s1a = vecmax(abs(v(rangeg)-v(sp)))
let s1b = vecmax(abs(v(rangeg)-v(x1.rsw)))
let s1c = vecmax(abs(v(x1.rsw)-v(sp)))
let s1d = vecmax(abs(v(rangeg)-v(sp)))
let worst = 0
let worst = (worst + s1a + abs(worst - s1a))/2
let worst = (worst + s1b + abs(worst - s1b))/2
let worst = (worst + s1c + abs(worst - s1c))/2
let worst = (worst + s1d + abs(worst - s1d))/2
echo "stress_range_switch_v = $&worst"

let s1a = vecmax(abs(v(trimg3)-v(vdd)))
let s1b = vecmax(abs(v(trimg3)-v(x1.tp3)))
let s1c = vecmax(abs(v(x1.tp3)-v(vdd)))
let s1d = vecmax(abs(v(trimg3)-v(vdd)))
let s2a = vecmax(abs(v(trimg3)-v(vdd)))
let s2b = vecmax(abs(v(trimg3)-v(x1.tn3)))
let s2c = vecmax(abs(v(x1.tn3)-v(vdd)))
let s2d = vecmax(abs(v(trimg3)-v(vdd)))
let s3a = vecmax(abs(v(trimg2)-v(vdd)))
let s3b = vecmax(abs(v(trimg2)-v(x1.tp2)))
let s3c = vecmax(abs(v(x1.tp2)-v(vdd)))
let s3d = vecmax(abs(v(trimg2)-v(vdd)))
let s4a = vecmax(abs(v(trimg2)-v(vdd)))
let s4b = vecmax(abs(v(trimg2)-v(x1.tn2)))
let s4c = vecmax(abs(v(x1.tn2)-v(vdd)))
let s4d = vecmax(abs(v(trimg2)-v(vdd)))
let s5a = vecmax(abs(v(trimg1)-v(vdd)))
let s5b = vecmax(abs(v(trimg1)-v(x1.tp1)))
let s5c = vecmax(abs(v(x1.tp1)-v(vdd)))
let s5d = vecmax(abs(v(trimg1)-v(vdd)))
let s6a = vecmax(abs(v(trimg1)-v(vdd)))
let s6b = vecmax(abs(v(trimg1)-v(x1.tn1)))
let s6c = vecmax(abs(v(x1.tn1)-v(vdd)))
let s6d = vecmax(abs(v(trimg1)-v(vdd)))
let s7a = vecmax(abs(v(trimg0)-v(vdd)))
let s7b = vecmax(abs(v(trimg0)-v(x1.tp0)))
let s7c = vecmax(abs(v(x1.tp0)-v(vdd)))
let s7d = vecmax(abs(v(trimg0)-v(vdd)))
let s8a = vecmax(abs(v(trimg0)-v(vdd)))
let s8b = vecmax(abs(v(trimg0)-v(x1.tn0)))
let s8c = vecmax(abs(v(x1.tn0)-v(vdd)))
let s8d = vecmax(abs(v(trimg0)-v(vdd)))
let worst = 0
let worst = (worst + s1a + abs(worst - s1a))/2
let worst = (worst + s1b + abs(worst - s1b))/2
let worst = (worst + s1c + abs(worst - s1c))/2
let worst = (worst + s1d + abs(worst - s1d))/2
let worst = (worst + s2a + abs(worst - s2a))/2
let worst = (worst + s2b + abs(worst - s2b))/2
let worst = (worst + s2c + abs(worst - s2c))/2
let worst = (worst + s2d + abs(worst - s2d))/2
let worst = (worst + s3a + abs(worst - s3a))/2
let worst = (worst + s3b + abs(worst - s3b))/2
let worst = (worst + s3c + abs(worst - s3c))/2
let worst = (worst + s3d + abs(worst - s3d))/2
let worst = (worst + s4a + abs(worst - s4a))/2
let worst = (worst + s4b + abs(worst - s4b))/2
let worst = (worst + s4c + abs(worst - s4c))/2
let worst = (worst + s4d + abs(worst - s4d))/2
let worst = (worst + s5a + abs(worst - s5a))/2
let worst = (worst + s5b + abs(worst - s5b))/2
let worst = (worst + s5c + abs(worst - s5c))/2
let worst = (worst + s5d + abs(worst - s5d))/2
let worst = (worst + s6a + abs(worst - s6a))/2
let worst = (worst + s6b + abs(worst - s6b))/2
let worst = (worst + s6c + abs(worst - s6c))/2
let worst = (worst + s6d + abs(worst - s6d))/2
let worst = (worst + s7a + abs(worst - s7a))/2
let worst = (worst + s7b + abs(worst - s7b))/2
let worst = (worst + s7c + abs(worst - s7c))/2
let worst = (worst + s7d + abs(worst - s7d))/2
let worst = (worst + s8a + abs(worst - s8a))/2
let worst = (worst + s8b + abs(worst - s8b))/2
let worst = (worst + s8c + abs(worst - s8c))/2
let worst = (worst + s8d + abs(worst - s8d))/2
echo "stress_trim_v = $&worst"

let s1a = vecmax(abs(v(cmfb)-v(vdd)))
let s1b = vecmax(abs(v(cmfb)-v(pd_p)))
let s1c = vecmax(abs(v(pd_p)-v(vdd)))
let s1d = vecmax(abs(v(cmfb)-v(vdd)))
let s2a = vecmax(abs(v(cmfb)-v(vdd)))
let s2b = vecmax(abs(v(cmfb)-v(pd_n)))
let s2c = vecmax(abs(v(pd_n)-v(vdd)))
let s2d = vecmax(abs(v(cmfb)-v(vdd)))
let worst = 0
let worst = (worst + s1a + abs(worst - s1a))/2
let worst = (worst + s1b + abs(worst - s1b))/2
let worst = (worst + s1c + abs(worst - s1c))/2
let worst = (worst + s1d + abs(worst - s1d))/2
let worst = (worst + s2a + abs(worst - s2a))/2
let worst = (worst + s2b + abs(worst - s2b))/2
let worst = (worst + s2c + abs(worst - s2c))/2
let worst = (worst + s2d + abs(worst - s2d))/2
echo "stress_bleeder_v = $&worst"

let s1a = vecmax(abs(v(xloop.cmsense)-v(xloop.shs)))
let s1b = vecmax(abs(v(xloop.cmsense)-v(vdd)))
let s1c = vecmax(abs(v(vdd)-v(xloop.shs)))
let s1d = vecmax(abs(v(xloop.cmsense)-v(xloop.shs)))
let s2a = vecmax(abs(v(vcmref)-v(xloop.shr)))
let s2b = vecmax(abs(v(vcmref)-v(vdd)))
let s2c = vecmax(abs(v(vdd)-v(xloop.shr)))
let s2d = vecmax(abs(v(vcmref)-v(xloop.shr)))
let s3a = vecmax(abs(v(nb)-0))
let s3b = vecmax(abs(v(nb)-v(xloop.shs)))
let s3c = vecmax(abs(v(xloop.shs)-0))
let s3d = vecmax(abs(v(nb)-0))
let s4a = vecmax(abs(v(nb)-0))
let s4b = vecmax(abs(v(nb)-v(xloop.shr)))
let s4c = vecmax(abs(v(xloop.shr)-0))
let s4d = vecmax(abs(v(nb)-0))
let worst = 0
let worst = (worst + s1a + abs(worst - s1a))/2
let worst = (worst + s1b + abs(worst - s1b))/2
let worst = (worst + s1c + abs(worst - s1c))/2
let worst = (worst + s1d + abs(worst - s1d))/2
let worst = (worst + s2a + abs(worst - s2a))/2
let worst = (worst + s2b + abs(worst - s2b))/2
let worst = (worst + s2c + abs(worst - s2c))/2
let worst = (worst + s2d + abs(worst - s2d))/2
let worst = (worst + s3a + abs(worst - s3a))/2
let worst = (worst + s3b + abs(worst - s3b))/2
let worst = (worst + s3c + abs(worst - s3c))/2
let worst = (worst + s3d + abs(worst - s3d))/2
let worst = (worst + s4a + abs(worst - s4a))/2
let worst = (worst + s4b + abs(worst - s4b))/2
let worst = (worst + s4c + abs(worst - s4c))/2
let worst = (worst + s4d + abs(worst - s4d))/2
echo "stress_loop_shift_v = $&worst"

let s1a = vecmax(abs(v(xloop.shs)-v(xloop.cmtail)))
let s1b = vecmax(abs(v(xloop.shs)-v(xloop.cmmirror)))
let s1c = vecmax(abs(v(xloop.cmmirror)-v(xloop.cmtail)))
let s1d = vecmax(abs(v(xloop.shs)-v(vdd)))
let s2a = vecmax(abs(v(xloop.shr)-v(xloop.cmtail)))
let s2b = vecmax(abs(v(xloop.shr)-v(cmfb)))
let s2c = vecmax(abs(v(cmfb)-v(xloop.cmtail)))
let s2d = vecmax(abs(v(xloop.shr)-v(vdd)))
let s3a = vecmax(abs(v(xloop.cmmirror)-0))
let s3b = vecmax(abs(v(xloop.cmmirror)-v(xloop.cmmirror)))
let s3c = vecmax(abs(v(xloop.cmmirror)-0))
let s3d = vecmax(abs(v(xloop.cmmirror)-0))
let s4a = vecmax(abs(v(xloop.cmmirror)-0))
let s4b = vecmax(abs(v(xloop.cmmirror)-v(cmfb)))
let s4c = vecmax(abs(v(cmfb)-0))
let s4d = vecmax(abs(v(xloop.cmmirror)-0))
let s5a = vecmax(abs(v(xloop.pbias)-v(vdd)))
let s5b = vecmax(abs(v(xloop.pbias)-v(xloop.cmtail)))
let s5c = vecmax(abs(v(xloop.cmtail)-v(vdd)))
let s5d = vecmax(abs(v(xloop.pbias)-v(vdd)))
let worst = 0
let worst = (worst + s1a + abs(worst - s1a))/2
let worst = (worst + s1b + abs(worst - s1b))/2
let worst = (worst + s1c + abs(worst - s1c))/2
let worst = (worst + s1d + abs(worst - s1d))/2
let worst = (worst + s2a + abs(worst - s2a))/2
let worst = (worst + s2b + abs(worst - s2b))/2
let worst = (worst + s2c + abs(worst - s2c))/2
let worst = (worst + s2d + abs(worst - s2d))/2
let worst = (worst + s3a + abs(worst - s3a))/2
let worst = (worst + s3b + abs(worst - s3b))/2
let worst = (worst + s3c + abs(worst - s3c))/2
let worst = (worst + s3d + abs(worst - s3d))/2
let worst = (worst + s4a + abs(worst - s4a))/2
let worst = (worst + s4b + abs(worst - s4b))/2
let worst = (worst + s4c + abs(worst - s4c))/2
let worst = (worst + s4d + abs(worst - s4d))/2
let worst = (worst + s5a + abs(worst - s5a))/2
let worst = (worst + s5b + abs(worst - s5b))/2
let worst = (worst + s5c + abs(worst - s5c))/2
let worst = (worst + s5d + abs(worst - s5d))/2
echo "stress_loop_amp_v = $&worst"

let s1a = vecmax(abs(v(nb)-0))
let s1b = vecmax(abs(v(nb)-v(xloop.pbias)))
let s1c = vecmax(abs(v(xloop.pbias)-0))
let s1d = vecmax(abs(v(nb)-0))
let s2a = vecmax(abs(v(xloop.pbias)-v(vdd)))
let s2b = vecmax(abs(v(xloop.pbias)-v(xloop.pbias)))
let s2c = vecmax(abs(v(xloop.pbias)-v(vdd)))
let s2d = vecmax(abs(v(xloop.pbias)-v(vdd)))
let worst = 0
let worst = (worst + s1a + abs(worst - s1a))/2
let worst = (worst + s1b + abs(worst - s1b))/2
let worst = (worst + s1c + abs(worst - s1c))/2
let worst = (worst + s1d + abs(worst - s1d))/2
let worst = (worst + s2a + abs(worst - s2a))/2
let worst = (worst + s2b + abs(worst - s2b))/2
let worst = (worst + s2c + abs(worst - s2c))/2
let worst = (worst + s2d + abs(worst - s2d))/2
echo "stress_loop_bias_v = $&worst"

.endc
.end
