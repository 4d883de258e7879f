* Wilstack stress, PRBS7 at 1.25 Gb/s and 1.2 Vpp
.include cells/wilstack.spice
.include cells/wilstack_input_pair.spice
.include cells/wilstack_cm_loop.spice
.include cells/wilstack_follower.spice
.include cells/wilstack_bias.spice
.include cells/wilstack_output_stack.spice
.include $ROOT/benches/fixture.inc
xdut inp inn outp outn range trim3 trim2 trim1 trim0 iref vdd vddo 0 wilstack
.include $ROOT/benches/prbs7.inc

.param amp=1.2
Vcm cm 0 {vcm}
xprbs bit 0 prbs7_source
Esp src_p cm bit 0 {amp/4}
Esn src_n cm bit 0 {-amp/4}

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
    tran 10p 104n 0 20p
    write stress_prbs_r{$range}-t{$code}.raw
    echo "ran range $range, trim $code"
  end
end
.endc
.end
