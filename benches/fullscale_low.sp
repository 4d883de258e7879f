* Wilstack low range at full scale
.include cells/wilstack.spice
.include cells/wilstack_input_pair.spice
.include cells/wilstack_cm_loop.spice
.include cells/wilstack_follower.spice
.include cells/wilstack_bias.spice
.include cells/wilstack_output_stack.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/trim_search.inc
xdut inp inn outp outn range trim3 trim2 trim1 trim0 iref vdd vddo 0 wilstack

* differential sine, amp volts peak to peak differential at the source
.param amp=0.12 freq=100meg
Vsp src_p 0 dc {vcm} sin({vcm} {amp/4} {freq})
Vsn src_n 0 dc {vcm} sin({vcm} {-amp/4} {freq})

.control
alterparam rng=0

* small signal, then the full 1.2 Vpp
foreach level 0.12 1.2
  alterparam amp=$level
  reset
  foreach m $wellmodels
    altermod $m rs=0
  end
  * linearize samples every 2 ps, and the solver's step is held to 10 ps
  * HD3 moves by 0.045 dB at tt with a 20 ps step, so this bench keeps 10 ps.
  tran 2p 60n 20n 10p
  linearize v(outp) v(outn) v(inp) v(inn) v(xdut.pd_p) v(xdut.sp)
  let w = 2*pi*100e6
  let vo = v(outp)-v(outn)
  let vi = v(inp)-v(inn)
  let ao = 2*sqrt(mean(vo*sin(w*time))^2 + mean(vo*cos(w*time))^2)
  let a3 = 2*sqrt(mean(vo*sin(3*w*time))^2 + mean(vo*cos(3*w*time))^2)
  let ai = 2*sqrt(mean(vi*sin(w*time))^2 + mean(vi*cos(w*time))^2)
  let gain = ao/ai
  if $level = 0.12
    set gsmall = "$&gain"
  else
    let compression = db($gsmall/gain)
    let hd3 = db(a3/ao)
    let outvpp = 2*ao
    let vdsmin = vecmin(v(xdut.pd_p)-v(xdut.sp))
    let sourcemin = vecmin(v(xdut.sp))
    echo "out_vpp = $&outvpp"
    echo "compression_db = $&compression"
    echo "hd3_dbc = $&hd3"
    echo "pair_vds_min_v = $&vdsmin"
    echo "pair_source_min_v = $&sourcemin"
  end
end
.endc
.end
