* Wilstack power at full scale
.include cells/wilstack.spice
.include cells/wilstack_input_pair.spice
.include cells/wilstack_cm_loop.spice
.include cells/wilstack_follower.spice
.include cells/wilstack_bias.spice
.include cells/wilstack_output_stack.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/trim_search.inc
xdut inp inn outp outn range trim3 trim2 trim1 trim0 iref vdd vddo 0 wilstack

.param amp=0.4 freq=200meg
* differential sine, amp volts peak to peak differential at the source
Vsp src_p 0 dc {vcm} sin({vcm} {amp/4} {freq})
Vsn src_n 0 dc {vcm} sin({vcm} {-amp/4} {freq})

.control
alterparam rng=1
reset
foreach m $wellmodels
  altermod $m rs=0
end
tran 5p 40n 10n 20p

* average both rails over six periods
meas tran ivdd avg i(vdd) from=10n to=40n
meas tran ivddo avg i(vddo) from=10n to=40n
meas tran vvdd avg v(vdd) from=10n to=40n
meas tran vvddo avg v(vddo) from=10n to=40n
let vdd_mw = -1000*ivdd*vvdd
let vddo_mw = -1000*ivddo*vvddo
let total = vdd_mw + vddo_mw
echo "vdd_mw = $&vdd_mw"
echo "vddo_mw = $&vddo_mw"
echo "total_mw = $&total"
.endc
.end
