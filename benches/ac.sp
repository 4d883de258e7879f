* Wilstack gain and bandwidth with the test-time trim
.include cells/wilstack.spice
.include cells/wilstack_input_pair.spice
.include cells/wilstack_cm_loop.spice
.include cells/wilstack_follower.spice
.include cells/wilstack_bias.spice
.include cells/wilstack_output_stack.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/trim_search.inc
xdut inp inn outp outn range trim2 trim1 trim0 iref vdd vddo 0 wilstack

Vsp src_p 0 dc {vcm} ac 0.5
Vsn src_n 0 dc {vcm} ac -0.5

.control
* measure each range at the corner with the test code
foreach range 0 1
  alterparam rng=$range
  reset
  foreach m $wellmodels
    altermod $m rs=0
  end
  ac dec 50 1meg 20g
  let gain = mag(v(outp)-v(outn))/mag(v(inp)-v(inn))
  let g100 = -1
  let f3 = -1
  meas ac g100 find gain at=100e6
  let gnorm = gain/g100
  meas ac f3 when gnorm=0.70710678 cross=last

  * print only what was measured
  if g100 > 0
    let gdb = db(g100)
    let fmhz = f3/1e6
    if $range = 0
      echo "gain_low_db = $&gdb"
      if f3 > 0
        echo "bw_low_mhz = $&fmhz"
      end
    else
      echo "gain_high_db = $&gdb"
      if f3 > 0
        echo "bw_high_mhz = $&fmhz"
      end
    end
  end
end
.endc
.end
