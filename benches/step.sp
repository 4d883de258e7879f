* Wilstack step response, high range
.include cells/wilstack.spice
.include cells/wilstack_input_pair.spice
.include cells/wilstack_cm_loop.spice
.include cells/wilstack_follower.spice
.include cells/wilstack_bias.spice
.include cells/wilstack_output_stack.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/trim_search.inc
xdut inp inn outp outn range trim3 trim2 trim1 trim0 iref vdd vddo 0 wilstack

* differential step at the source from -amp/2 to +amp/2, 50 ps edge at 1 ns
* amp stays 0 through the trim search, so that the search sees no offset.
.param amp=0
Vsp src_p 0 pwl(0 {vcm-amp/4} 1n {vcm-amp/4} 1.05n {vcm+amp/4})
Vsn src_n 0 pwl(0 {vcm+amp/4} 1n {vcm+amp/4} 1.05n {vcm-amp/4})

.control
* step between the two levels of a full-scale data signal
alterparam rng=1
alterparam amp=0.4
reset
foreach m $wellmodels
  altermod $m rs=0
end
tran 2p 10n
let vout = v(outp) - v(outn)
let vout0 = -1
let vout1 = -1
meas tran vout0 avg vout from=0.2n to=0.9n
meas tran vout1 avg vout from=9n to=10n
let stepv = vout1 - vout0
echo "step_out_v = $&stepv"

* last time before 9 ns that the output is outside 1% of the step
* The coupling into the lower gates droops by about 0.4% in 9 ns, so the
* level at 9 to 10 ns stands for the settled one.
let error = abs(vout - vout1)/abs(stepv)
let last = -1
meas tran last when error=0.01 cross=last from=1.05n to=9n
if last > 1.025e-9
  let settle = (last - 1.025e-9)*1e12
  echo "settle_1pct_ps = $&settle"
end
.endc
.end
