* Wilstack gain at every trim code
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
let step_max = 0
let reversals = 0
foreach range 0 1
  alterparam rng=$range
  let previous = -1000
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam trim=$code
    reset
    foreach m $wellmodels
      altermod $m rs=0
    end
    ac lin 1 100meg 100meg
    let g = db(mag(v(outp)-v(outn))/mag(v(inp)-v(inn)))
    echo "gain_r{$range}_c$code = $&g"

    * compare each code with the one below
    if $code > 0
      let step = g - previous
      if step > step_max
        let step_max = step
      end
      if step <= 0
        let reversals = reversals + 1
      end
    end
    let previous = g
  end
end
echo "step_max_db = $&step_max"
echo "reversals = $&reversals"
.endc
.end
