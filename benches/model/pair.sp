* Wilstack model bench, input pair
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.inc

* pair, loop and bias tree
xpair inp inn pd_p pd_n rangeg trimg3 trimg2 trimg1 trimg0 cmfb nbias vdd 0 sp sn bsw wilstack_input_pair
xloop pd_p pd_n cmfb vcmref nbias range trim3 trim2 trim1 trim0 rangeg trimg3 trimg2 trimg1 trimg0 vdd 0 wilstack_cm_loop
xbias iref nbias ntail vcmref vlg vdd vddo 0 wilstack_bias

* well junctions, as in the driver
xdwsp sp vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=292 perim=121
xdwsn sn vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=249 perim=94
xdwbsw bsw vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=138 perim=52
xdnwpair 0 vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=1508 perim=158

* followers as the pair's load
* Their outputs see the stack's lower gates, which the stack run measured.
xfollow pd_p pd_n lg_p lg_n vlg nbias vdd 0 wilstack_follower
Cgp lg_p 0 @CGATE@
Cgn lg_n 0 @CGATE@

* differential sine, amp volts peak to peak differential at the source
.param amp=0
Vsp src_p 0 dc {vcm} ac 0.5 sin({vcm} {amp/4} 200meg)
Vsn src_n 0 dc {vcm} ac -0.5 sin({vcm} {-amp/4} 200meg)

.control
set wr_singlescale
set wr_vecnames
set pairwells = (
+ xdwsp:diodeint
+ xdwsn:diodeint
+ xdwbsw:diodeint
+ xdnwpair:sky130_fd_pr__model__parasitic__diode_ps2dn_diode
+ xloop.xwellss:diodeint
+ xloop.xwellsr:diodeint
+ xfollow.xwfp:diodeint
+ xfollow.xwfn:diodeint
+ xfollow.xsub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode
+ xbias.xdwr:diodeint
+ xbias.xdnr:sky130_fd_pr__model__parasitic__diode_ps2dn_diode
+ )
alterparam trim=@TRIM@
foreach range 0 1
  alterparam rng=$range
  reset
  foreach m $pairwells
    altermod $m rs=0
  end

  * core supply current
  op
  let idd = -i(vdd)
  echo "operating point $range $&idd"

  * gain from the pins to the pair outputs
  ac dec 50 10k 20g
  let h = (v(pd_p) - v(pd_n))/(v(inp) - v(inn))
  wrdata pair_r{$range}.txt h

  * step the input at 200 MHz
  if $range = 0
    set levels = ( 0.04 1.6 2.2 2.8 )
  else
    set levels = ( 0.04 0.6 0.8 1.0 1.2 )
  end
  foreach level $levels
    alterparam amp=$level
    reset
    foreach m $pairwells
      altermod $m rs=0
    end
    * settle for three periods and measure the next three
    tran 2p 30n 15n 20p
    linearize v(pd_p) v(pd_n) v(inp) v(inn)
    let w = 2*pi*200e6
    let vo = v(pd_p) - v(pd_n)
    let vi = v(inp) - v(inn)
    let ao = 2*sqrt(mean(vo*sin(w*time))^2 + mean(vo*cos(w*time))^2)
    let ai = 2*sqrt(mean(vi*sin(w*time))^2 + mean(vi*cos(w*time))^2)
    echo "amplitude $range $level $&ai $&ao"
  end
  alterparam amp=0
end
echo "pair done"
.endc
.end
