* Wilstack model bench, followers with their coupling
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.inc
.include @ROOT@/benches/model/stack_block.inc

* followers into the stack's lower gates
xfollow pd_p pd_n lg_p_f lg_n_f vlg nbias vdd 0 wilstack_follower
Vfp lg_p_f lg_p 0
Vfn lg_n_f lg_n 0

* pair stand-in, 0.42 V under vdd with R_L's 400 ohm a side
Vpp pair_p 0 dc {vdd-0.42} ac 0.5
Vpn pair_n 0 dc {vdd-0.42} ac -0.5
Rpp pair_p pd_p 400
Rpn pair_n pd_n 400

.control
set wr_singlescale
set wr_vecnames
foreach m $blockwells xfollow.xwfp:diodeint xfollow.xwfn:diodeint xfollow.xsub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode
  altermod $m rs=0
end

* gain from the follower gates to the lower gates
ac dec 50 10k 20g
let h = (v(lg_p) - v(lg_n))/(v(pd_p) - v(pd_n))
wrdata follower_gain.txt h
echo "follower done"
.endc
.end
