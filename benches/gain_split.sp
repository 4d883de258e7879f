* Wilstack gain split by stage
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

.control
* split each range at 100 MHz
foreach range 0 1
  alterparam rng=$range
  reset
  foreach m $wellmodels
    altermod $m rs=0
  end
  ac lin 1 100meg 100meg
  let vin = mag(v(inp)-v(inn))
  let vpd = mag(v(xdut.pd_p)-v(xdut.pd_n))
  let vrs = mag(v(xdut.sp)-v(xdut.sn))
  let vfs = mag(v(xdut.xfollow.sp)-v(xdut.xfollow.sn))
  let vlg = mag(v(xdut.lg_p)-v(xdut.lg_n))
  let vout = mag(v(outp)-v(outn))
  let pair = db(vpd/vin)
  let source = db(vrs/vin)
  let load = db(vpd/vrs)
  let follower = db(vfs/vpd)
  let coupling = db(vlg/vfs)
  let stack = db(vout/vlg)
  let total = db(vout/vin)
  echo "pair_db_r$range = $&pair"
  echo "source_db_r$range = $&source"
  echo "load_db_r$range = $&load"
  echo "follower_db_r$range = $&follower"
  echo "coupling_db_r$range = $&coupling"
  echo "stack_db_r$range = $&stack"
  echo "total_db_r$range = $&total"
end
.endc
.end
