* Wilstack power sequencing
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

* ramp vdd at the fastest allowed rate with vddo absent
alterparam vdd_from=0
alterparam vdd_on=1
alterparam iref_on=1
alterparam vddo_from=0
alterparam vddo_on=0
alterparam ramp_time=10u
reset
foreach m $wellmodels
  altermod $m rs=0
end
tran 5n 20u 0 20n
write seq_vdd_alone.raw
echo "ran vdd up in 10 us with vddo absent"

* hold both rails with iref absent
alterparam vdd_from=1
alterparam vdd_on=1
alterparam vddo_from=1
alterparam vddo_on=1
alterparam iref_on=0
alterparam ramp_time=1n
reset
foreach m $wellmodels
  altermod $m rs=0
end
tran 1n 2u 0 4n
write seq_no_iref.raw
echo "ran both rails with iref absent"

* ramp vdd with vddo and iref absent, so the default bias starts from zero
alterparam vdd_from=0
alterparam vdd_on=1
alterparam vddo_from=0
alterparam vddo_on=0
alterparam iref_on=0
alterparam ramp_time=10u
reset
foreach m $wellmodels
  altermod $m rs=0
end
tran 5n 20u 0 20n
write seq_no_iref_ramp.raw
echo "ran vdd up in 10 us with vddo and iref absent"
.endc
.end
