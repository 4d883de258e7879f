* Wilstack gain and bandwidth with the test-time trim
.include cells/wilstack.spice
.include cells/wilstack_input_pair.spice
.include cells/wilstack_cm_loop.spice
.include cells/wilstack_follower.spice
.include cells/wilstack_bias.spice
.include cells/wilstack_output_stack.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/trim_search.inc
xdut inp inn outp outn range trim3 trim2 trim1 trim0 iref vdd vddo 0 wilstack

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

  * mid-band gain, and the flat band from 1 MHz up
  let g100 = -1
  let f3 = -1
  let gflat_hi = -1
  let gflat_lo = -1
  meas ac g100 find gain at=100e6
  meas ac gflat_hi max gain from=1e6 to=100e6
  meas ac gflat_lo min gain from=1e6 to=100e6
  let gmax = vecmax(gain)

  * upper -3 dB point against the highest gain
  meas ac f3 when gain=gmax*0.70710678 cross=last

  * bandwidth from the 50 ohm source, pads included
  let gsource = mag(v(outp)-v(outn))/mag(v(src_p)-v(src_n))
  let gsmax = vecmax(gsource)
  let f3s = -1
  meas ac f3s when gsource=gsmax*0.70710678 cross=last

  * input capacitance a side at 100 MHz, pad included
  * The control language reads (0+1j) as 1, so the pad term below comes off the
  * conductance and the 0.2 pF pad stays in cin.
  let yin = ((v(src_p)-v(inp))/50 - v(inp)*(0+1j)*2*pi*frequency*0.2e-12)/v(inp)
  let cin = imag(yin)/(2*pi*frequency)
  let cin100 = -1
  meas ac cin100 find cin at=100e6

  * print only what was measured
  if g100 > 0
    let gdb = db(g100)
    let gmaxdb = db(gmax)
    let peakdb = db(gmax/g100)
    let flatdb = db(gflat_hi/g100)
    if -db(gflat_lo/g100) > flatdb
      let flatdb = -db(gflat_lo/g100)
    end
    let fmhz = f3/1e6
    if $range = 0
      set name = low
    else
      set name = high
    end
    echo "gain_{$name}_db = $&gdb"
    echo "gain_{$name}_max_db = $&gmaxdb"
    echo "peak_{$name}_db = $&peakdb"
    echo "flat_{$name}_db = $&flatdb"
    if f3 > 0
      echo "bw_{$name}_mhz = $&fmhz"
    end
    if f3s > 0
      let fsmhz = f3s/1e6
      echo "bw_source_{$name}_mhz = $&fsmhz"
    end
    if cin100 > 0
      let cinff = cin100*1e15
      echo "cin_{$name}_ff = $&cinff"
    end
  end
end
.endc
.end
