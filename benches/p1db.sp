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
set first = 1
set done = 0

* step the input
foreach level 0.04 0.20 0.32 0.44 0.56 0.68 0.80 0.92 1.04 1.20 1.40 1.60 2.00
  if $done = 0
    alterparam amp=$level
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
    let aovpp = 2*ao
    echo "step: input $level, output $&aovpp Vpp, gain $&gdb dB"

    * interpolate the 1 dB point between steps
    if $first = 1
      set gsmall = "$&gdb"
      set first = 0
    else
      if gdb < ($gsmall - 1)
        let frac = ($gprev - ($gsmall - 1))/($gprev - gdb)
        let outvpp = 2*($aoprev + frac*(ao - $aoprev))
        echo "out_vpp = $&outvpp"
        set done = 1
      end
    end
    set gprev = "$&gdb"
    set aoprev = "$&ao"
  end
end
if $done = 0
  echo "p1db: no compression within the steps"
end
.endc
.end
