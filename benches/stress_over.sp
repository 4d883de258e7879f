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

foreach range 0 1
  alterparam rng=$range
  alterparam trim=8
  alterparam toggle=0
  set first = 1
  set found = 0

  * find the input 1 dB point, steps as a share of the range's full scale
  if $range = 0
    set fullscale = 1.2
  else
    set fullscale = 0.40
  end
  foreach share 0.05 0.5 0.8 1.0 1.15 1.3 1.45 1.6 1.8 2.0 2.25 2.5 2.8 3.2
    if $found = 0
      let level = $share*$fullscale
      set amplitude = "$&level"
      alterparam amp=$amplitude
      reset
      foreach m $wellmodels
        altermod $m rs=0
      end
      tran 5p 30n 15n
      linearize v(outp) v(outn) v(inp) v(inn)
      let w = 2*pi*200e6
      let vo = v(outp)-v(outn)
      let vi = v(inp)-v(inn)
      let ao = 2*sqrt(mean(vo*sin(w*time))^2 + mean(vo*cos(w*time))^2)
      let ai = 2*sqrt(mean(vi*sin(w*time))^2 + mean(vi*cos(w*time))^2)
      let gdb = db(ao/ai)
      if $first = 1
        set gsmall = "$&gdb"
        set first = 0
      else
        if gdb < ($gsmall - 1)
          let frac = ($gprev - ($gsmall - 1))/($gprev - gdb)
          let p1in = $levelprev + frac*($amplitude - $levelprev)
          set found = 1
        end
      end
      set gprev = "$&gdb"
      set levelprev = $amplitude
    end
  end

  * drive 6 dB past it, toggling the range pin halfway
  if $found = 1
    let applied = 2*p1in
    echo "p1db_in_range$range = $&p1in"
    echo "applied_range$range = $&applied"
    set overdrive = "$&applied"
    foreach code 0 15
      alterparam amp=$overdrive
      alterparam trim=$code
      alterparam toggle=1
      alterparam t_toggle=25n
      reset
      foreach m $wellmodels
        altermod $m rs=0
      end
      tran 5p 50n
      write stress_over_r{$range}-t{$code}.raw
      echo "ran range $range, trim $code, $overdrive Vpp differential at the source"
    end
  else
    echo "stress_over: range $range did not compress within the steps"
  end
end
.endc
.end
