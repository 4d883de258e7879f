* Wilstack test-time trim search

* test target for the high range
* Trimmed to 9.60 dB at 27 C, 1.8 V and 3.3 V, the five corners land between
* 8.68 and 10.74 dB at their own supplies, inside the 8 to 11 dB window (design note on
* gain accuracy).
.param target_db=9.45
.csparam target=target_db
.csparam vdd_corner={vdd}
.csparam vddo_corner={vddo}

* test stimulus, switched on only while the search runs
* A sine or PRBS testbench has no AC source of its own, and every reset
* puts these back to zero.
Itrimp 0 inp dc 0 ac 0
Itrimn 0 inn dc 0 ac 0

.control
* keep the corner's supplies
* Every reset evaluates .csparam again, so after the first alterparam the
* vectors vdd_corner and vddo_corner read the test supplies. Control
* variables keep their values.
set corner_vdd = "$&vdd_corner"
set corner_vddo = "$&vddo_corner"

* find the code as test does
* The table rises with the code, so the search settles one bit at a time on
* the highest code at or under the target, then takes the nearer of it and
* the code above.
alterparam rng=1
alterparam vdd=1.8
alterparam vddo=3.3
set code = 0
set low = 99
set best = -1
set besterr = 100
foreach step 8 4 2 1 0 1
  if $step = 0
    set low = $code
  end
  let trial = $code + $step
  if trial > 15
    let trial = 15
  end
  set trialcode = "$&trial"
  alterparam trim=$trialcode
  reset
  foreach m $wellmodels
    altermod $m rs=0
  end
  alter itrimp acmag=1m
  alter itrimn acmag=-1m
  option temp=27
  ac lin 1 100meg 100meg
  let gtest = db(mag(v(outp)-v(outn))/mag(v(inp)-v(inn)))
  let err = abs(gtest - target)

  * bits first, then the two candidates
  if $best < 0
    if gtest <= target
      set code = $trialcode
    end
  end
  if $step = 0
    set best = $trialcode
    set besterr = "$&err"
    set bestgain = "$&gtest"
  end
  if $low < 15
    if err < $besterr
      set best = $trialcode
      set besterr = "$&err"
      set bestgain = "$&gtest"
    end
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
alterparam vdd=$corner_vdd
alterparam vddo=$corner_vddo

* check that the corner's supplies are back
reset
foreach m $wellmodels
  altermod $m rs=0
end
op
let supply_error = abs(v(vdd) - $corner_vdd) + abs(v(vddo) - $corner_vddo)
if supply_error > 1e-3
  echo "trim search: the supplies did not return to the corner's"
  quit 1
end
.endc
