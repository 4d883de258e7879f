* Wilstack test-time trim search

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
  echo "trim search: no code found"
  quit 1
end
echo "trim_code = $best"
echo "test_gain_high_db = $bestgain"

* back to the corner with that code
alterparam trim=$best
alterparam vdd=$&vdd_corner
alterparam vddo=$&vddo_corner
.endc
