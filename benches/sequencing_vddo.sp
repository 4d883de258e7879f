* Wilstack power sequencing, vddo first
.include cells/wilstack.spice
.include cells/wilstack_input_pair.spice
.include cells/wilstack_cm_loop.spice
.include cells/wilstack_follower.spice
.include cells/wilstack_bias.spice
.include cells/wilstack_output_stack.spice
.include $ROOT/benches/fixture.inc
xdut inp inn outp outn range trim3 trim2 trim1 trim0 iref vdd vddo 0 wilstack

* inputs follow the core rail, as the core that drives them does
Vsp src_p 0 pwl(0 {vcm*vdd_from} {ramp_time} {vcm*vdd_on})
Vsn src_n 0 pwl(0 {vcm*vdd_from} {ramp_time} {vcm*vdd_on})

.control
* list the flattened devices for the peak-stress scan
listing e > expanded.lst

* ramp vddo with vdd and iref absent
alterparam vdd_from=0
alterparam vdd_on=0
alterparam iref_on=0
alterparam vddo_from=0
alterparam vddo_on=1
alterparam ramp_time=10u
reset
foreach m $wellmodels
  altermod $m rs=0
end
tran 5n 20u 0 20n
write seq_vddo_alone.raw
echo "ran vddo up with vdd and iref absent"

* ramp vdd with vddo already up, from the state vddo alone settles to
alterparam vdd_from=0
alterparam vdd_on=1
alterparam iref_on=1
alterparam vddo_from=1
alterparam vddo_on=1
alterparam ramp_time=10u
reset
foreach m $wellmodels
  altermod $m rs=0
end
tran 5n 20u 0 20n
write seq_vdd_after_vddo.raw
echo "ran vdd up in 10 us with vddo already up"
.endc
.end
