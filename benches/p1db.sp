* Wilstack output compression at 200 MHz
.include cells/wilstack.spice
.include cells/wilstack_input_pair.spice
.include cells/wilstack_cm_loop.spice
.include cells/wilstack_follower.spice
.include cells/wilstack_bias.spice
.include cells/wilstack_output_stack.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/trim_search.inc
xdut inp inn outp outn range trim3 trim2 trim1 trim0 iref vdd vddo 0 wilstack

.param amp=0.04 freq=200meg
* differential sine, amp volts peak to peak differential at the source
Vsp src_p 0 dc {vcm} sin({vcm} {amp/4} {freq})
Vsn src_n 0 dc {vcm} sin({vcm} {-amp/4} {freq})

.control
alterparam rng=1

* input levels, the first one small signal
* The 1 dB point is interpolated between the two neighbouring levels that
* bracket it. The search starts at 0.56 V, close to where every corner
* compresses, and walks one level at a time until the bracket is found. The search's own
* vectors are kept in the constants plot, where every later plot finds them.
setplot const
compose levels values 0.04 0.20 0.32 0.44 0.56 0.68 0.80 0.92 1.04 1.20 1.40 1.60 2.00
let gains = 0*levels
let outputs = 0*levels
let measured = 0*levels
let last = length(levels) - 1
let index = 0
let start = 4
let done = 0

while done = 0
  * run this level unless an earlier pass did
  if measured[index] = 0
    let level = levels[index]
    set amplitude = "$&level"
    alterparam amp=$amplitude
    reset
    foreach m $wellmodels
      altermod $m rs=0
    end

    * settle for three periods and measure the next three
    * Near compression the gain at ff_cold still falls by 0.01 to 0.02 dB a
    * period between 15 and 30 ns, so a shorter window would move the figure.
    * tstep only sets the grid that linearize samples on, and the solver's
    * step is held to 20 ps, 250 points a period.
    tran 2p 30n 15n 20p
    linearize v(outp) v(outn) v(inp) v(inn)
    let w = 2*pi*200e6
    let vo = v(outp)-v(outn)
    let vi = v(inp)-v(inn)
    let ao = 2*sqrt(mean(vo*sin(w*time))^2 + mean(vo*cos(w*time))^2)
    let ai = 2*sqrt(mean(vi*sin(w*time))^2 + mean(vi*cos(w*time))^2)
    let gdb = db(ao/ai)
    let aovpp = 2*ao
    echo "step: input $amplitude, output $&aovpp Vpp, gain $&gdb dB"
    let gains[index] = gdb
    let outputs[index] = ao
    let measured[index] = 1
  end

  * move towards the bracket
  if index = 0
    let index = start
  else
    if gains[index] < gains[0] - 1
      if measured[index - 1] = 1 and gains[index - 1] >= gains[0] - 1
        let below = index - 1
        let done = 1
      else
        let index = index - 1
      end
    else
      if index = last
        let done = 2
      else
        if measured[index + 1] = 1 and gains[index + 1] < gains[0] - 1
          let below = index
          let done = 1
        else
          let index = index + 1
        end
      end
    end
  end
end

* interpolate the 1 dB point between the bracketing levels
if done = 1
  let target = gains[0] - 1
  let frac = (gains[below] - target)/(gains[below] - gains[below + 1])
  let outvpp = 2*(outputs[below] + frac*(outputs[below + 1] - outputs[below]))
  echo "out_vpp = $&outvpp"
else
  echo "p1db: no compression within the steps"
end
.endc
.end
