* Wilstack PRBS7 at 1.25 Gb/s
.include cells/wilstack.spice
.include cells/wilstack_input_pair.spice
.include cells/wilstack_cm_loop.spice
.include cells/wilstack_follower.spice
.include cells/wilstack_bias.spice
.include cells/wilstack_output_stack.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/trim_search.inc
xdut inp inn outp outn range trim3 trim2 trim1 trim0 iref vdd vddo 0 wilstack
.include $ROOT/benches/prbs7.inc

* differential PRBS7, amp volts peak to peak differential at the source
.param amp=1.2
Vcm cm 0 {vcm}
xprbs bit 0 prbs7_source
Esp src_p cm bit 0 {amp/4}
Esn src_n cm bit 0 {-amp/4}

.control
* run each range at 1.2 Vpp out
foreach range 0 1
  alterparam rng=$range
  if $range = 0
    alterparam amp=1.2
  else
    alterparam amp=0.40
  end
  reset
  foreach m $wellmodels
    altermod $m rs=0
  end
  * linearize samples every 5 ps, and the solver's step is held to 20 ps
  tran 5p 104n 0 20p
  linearize v(inp) v(inn) v(outp) v(outn)
  let vin = v(inp)-v(inn)
  let vout = v(outp)-v(outn)
  wrdata prbs_range$range vin vout
end
.endc
.end
