* Wilstack stress, input 6 dB past compression
.include cells/wilstack.spice
.include cells/wilstack_input_pair.spice
.include cells/wilstack_cm_loop.spice
.include cells/wilstack_follower.spice
.include cells/wilstack_bias.spice
.include cells/wilstack_output_stack.spice
.include $ROOT/benches/fixture.inc
xdut inp inn outp outn range trim3 trim2 trim1 trim0 iref vdd vddo 0 wilstack

.param amp=0.04 freq=200meg
* differential sine, amp volts peak to peak differential at the source
Vsp src_p 0 dc {vcm} sin({vcm} {amp/4} {freq})
Vsn src_n 0 dc {vcm} sin({vcm} {-amp/4} {freq})

.control
* list the flattened devices for the peak-stress scan
listing e > expanded.lst

* input levels as a share of the range's full scale, the first one small signal
* The input 1 dB point is interpolated between the two neighbouring levels
* that bracket it. The search starts at 1.45, close to where every corner
* compresses, and walks one level at a time until the bracket is found. The
* search's own vectors are kept in the constants plot, where every later plot
* finds them.
setplot const
compose shares values 0.05 0.5 0.8 1.0 1.15 1.3 1.45 1.6 1.8 2.0 2.25 2.5 2.8 3.2
let last = length(shares) - 1
let start = 6

foreach range 0 1
  alterparam rng=$range
  alterparam trim=8
  alterparam toggle=0
  setplot const
  if $range = 0
    let fullscale = 1.2
  else
    let fullscale = 0.40
  end
  let gains = 0*shares
  let measured = 0*shares
  let index = 0
  let done = 0

  * find the input 1 dB point
  while done = 0
    if measured[index] = 0
      let level = shares[index]*fullscale
      set amplitude = "$&level"
      alterparam amp=$amplitude
      reset
      foreach m $wellmodels
        altermod $m rs=0
      end

      * settle for three periods and measure the next three
      * tstep only sets the grid that linearize samples on, and the solver's
      * step is held to 20 ps, 250 points a period.
      tran 2p 30n 15n 20p
      linearize v(outp) v(outn) v(inp) v(inn)
      let w = 2*pi*200e6
      let vo = v(outp)-v(outn)
      let vi = v(inp)-v(inn)
      let ao = 2*sqrt(mean(vo*sin(w*time))^2 + mean(vo*cos(w*time))^2)
      let ai = 2*sqrt(mean(vi*sin(w*time))^2 + mean(vi*cos(w*time))^2)
      let gains[index] = db(ao/ai)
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

  * drive 6 dB past it, toggling the range pin after three periods
  * The peaks after the toggle creep up for about 15 ns at ss_hot with iref
  * at 110 uA, so the run goes on for 20 ns after it.
  if done = 1
    let target = gains[0] - 1
    let frac = (gains[below] - target)/(gains[below] - gains[below + 1])
    let p1in = fullscale*(shares[below] + frac*(shares[below + 1] - shares[below]))
    let applied = 2*p1in
    echo "p1db_in_range$range = $&p1in"
    echo "applied_range$range = $&applied"
    set overdrive = "$&applied"
    foreach code 0 15
      alterparam amp=$overdrive
      alterparam trim=$code
      alterparam toggle=1
      alterparam t_toggle=15n
      reset
      foreach m $wellmodels
        altermod $m rs=0
      end
      tran 5p 35n
      write stress_over_r{$range}-t{$code}.raw
      echo "ran range $range, trim $code, $overdrive Vpp differential at the source"
    end
  else
    echo "stress_over: range $range did not compress within the steps"
  end
end
.endc
.end
