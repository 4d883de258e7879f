* Wilstack gain and bandwidth with the test-time trim
.include cells/wilstack.spice
.include cells/wilstack_input_pair.spice
.include cells/wilstack_cm_loop.spice
.include cells/wilstack_follower.spice
.include cells/wilstack_bias.spice
.include cells/wilstack_output_stack.spice
.include $ROOT/benches/fixture.inc
xdut inp inn outp outn range trim2 trim1 trim0 iref vdd vddo 0 wilstack

Vsp src_p 0 dc {vcm} ac 0.5
Vsn src_n 0 dc {vcm} ac -0.5

* test target for the high range
* Trimmed to 9.60 dB at 27 C, 1.8 V and 3.3 V, the five corners land between
* 8.59 and 10.45 dB, near the middle of the 8 to 11 dB window (design note on
* gain accuracy).
.param target_db=9.60
.csparam target=target_db
.csparam vdd_corner={vdd}
.csparam vddo_corner={vddo}

.control
* find the code as test does
alterparam rng=1
alterparam vdd=1.8
alterparam vddo=3.3
set best = -1
set besterr = 100
foreach code 0 1 2 3 4 5 6 7
  alterparam trim=$code
  reset
  foreach m $wellmodels
    altermod $m rs=0
  end
  option temp=27
  ac lin 1 100meg 100meg
  let gtest = db(mag(v(outp)-v(outn))/mag(v(inp)-v(inn)))
  let err = abs(gtest - target)
  if err < $besterr
    set besterr = "$&err"
    set best = $code
    set bestgain = "$&gtest"
  end
end
if $best < 0
  echo "ac: the trim search found no code"
  quit 1
end
echo "trim_code = $best"
echo "test_gain_high_db = $bestgain"

* measure each range at the corner with that code
alterparam trim=$best
alterparam vdd=$&vdd_corner
alterparam vddo=$&vddo_corner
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
