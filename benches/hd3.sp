* Wilstack third harmonic at 100 MHz
.include cells/wilstack.spice
.include cells/wilstack_input_pair.spice
.include cells/wilstack_cm_loop.spice
.include cells/wilstack_follower.spice
.include cells/wilstack_bias.spice
.include cells/wilstack_output_stack.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/trim_search.inc
xdut inp inn outp outn range trim3 trim2 trim1 trim0 iref vdd vddo 0 wilstack

.param amp=0.1 freq=100meg
* differential sine, amp volts peak to peak differential at the source
Vsp src_p 0 dc {vcm} sin({vcm} {amp/4} {freq})
Vsn src_n 0 dc {vcm} sin({vcm} {-amp/4} {freq})

.control
alterparam rng=1
set level = 0.1

* aim the output at 0.8 Vpp differential in three runs
foreach pass 1 2 3
  alterparam amp=$level
  reset
  foreach m $wellmodels
    altermod $m rs=0
  end
  * linearize samples every 2 ps, and the solver's step is held to 20 ps
  tran 2p 60n 20n 20p
  linearize v(outp) v(outn)
  let w = 2*pi*100e6
  let vo = v(outp)-v(outn)
  let a1 = 2*sqrt(mean(vo*sin(w*time))^2 + mean(vo*cos(w*time))^2)
  let a3 = 2*sqrt(mean(vo*sin(3*w*time))^2 + mean(vo*cos(3*w*time))^2)
  let outvpp = 2*a1
  let hd3 = db(a3/a1)
  echo "pass $pass: input $level, output $&outvpp Vpp, HD3 $&hd3 dBc"
  let next = $level*0.8/outvpp
  set level = "$&next"
end

* report the last pass only if it landed on 0.8 Vpp
if abs(outvpp - 0.8) < 0.02
  echo "out_vpp = $&outvpp"
  echo "hd3_dbc = $&hd3"
else
  echo "hd3: output did not settle at 0.8 Vpp"
end
.endc
.end
