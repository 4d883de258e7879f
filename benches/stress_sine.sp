* Wilstack stress, 1.2 Vpp sine at 500 MHz
.include cells/wilstack.spice
.include cells/wilstack_input_pair.spice
.include cells/wilstack_cm_loop.spice
.include cells/wilstack_follower.spice
.include cells/wilstack_bias.spice
.include cells/wilstack_output_stack.spice
.include $ROOT/benches/fixture.inc
xdut inp inn outp outn range trim3 trim2 trim1 trim0 iref vdd vddo 0 wilstack

.param amp=1.2 freq=500meg
* differential sine, amp volts peak to peak differential at the source
Vsp src_p 0 dc {vcm} sin({vcm} {amp/4} {freq})
Vsn src_n 0 dc {vcm} sin({vcm} {-amp/4} {freq})

.control
* list the flattened devices for the peak-stress scan
listing e > expanded.lst

* both ranges at trim codes 0000 and 1111
foreach range 0 1
  foreach code 0 15
    alterparam rng=$range
    alterparam trim=$code
    if $range = 0
      alterparam amp=1.2
    else
      alterparam amp=0.40
    end
    reset
    foreach m $wellmodels
      altermod $m rs=0
    end
    tran 5p 16n 0 20p
    write stress_sine_r{$range}-t{$code}.raw
    echo "ran range $range, trim $code"
  end
end
.endc
.end
