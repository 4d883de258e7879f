* Wilstack stress with every pin open, 1.2 Vpp sine at 500 MHz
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

* bond pads on the open pins
Cpadrange range 0 0.2p
Cpadtrim3 trim3 0 0.2p
Cpadtrim2 trim2 0 0.2p
Cpadtrim1 trim1 0 0.2p
Cpadtrim0 trim0 0 0.2p

.control
* list the flattened devices for the peak-stress scan
listing e > expanded.lst

* open the pins
alterparam pin_r=1e12
alterparam rng=1
alterparam trim=15
reset
foreach m $wellmodels
  altermod $m rs=0
end
tran 5p 16n
write open_pins.raw
echo "ran the 1.2 Vpp sine with every pin open"
.endc
.end
