* Wilstack gain with every pin open
.include cells/wilstack.spice
.include cells/wilstack_input_pair.spice
.include cells/wilstack_cm_loop.spice
.include cells/wilstack_follower.spice
.include cells/wilstack_bias.spice
.include cells/wilstack_output_stack.spice
.include $ROOT/benches/fixture.inc
xdut inp inn outp outn range trim3 trim2 trim1 trim0 iref vdd vddo 0 wilstack

Vsp src_p 0 dc {vcm} ac 0.5
Vsn src_n 0 dc {vcm} ac -0.5

* bond pads on the open pins
Cpadrange range 0 0.2p
Cpadtrim3 trim3 0 0.2p
Cpadtrim2 trim2 0 0.2p
Cpadtrim1 trim1 0 0.2p
Cpadtrim0 trim0 0 0.2p

.control
* open the pins, with the sources set to the high range and code 1111
* so that a pin that still reached its source would show
alterparam pin_r=1e12
alterparam rng=1
alterparam trim=15
reset
foreach m $wellmodels
  altermod $m rs=0
end
op
let range_pin = v(range)
let range_gate = v(xdut.rangeg)
echo "range_pin_v = $&range_pin"
echo "range_gate_v = $&range_gate"
let trim3_gate = v(xdut.trimg3)
let trim0_gate = v(xdut.trimg0)
echo "trim3_gate_v = $&trim3_gate"
echo "trim0_gate_v = $&trim0_gate"

* gain at 100 MHz
ac lin 1 100meg 100meg
let gain = db(mag(v(outp)-v(outn))/mag(v(inp)-v(inn)))
echo "gain_open_db = $&gain"
.endc
.end
