* Wilstack model bench, transistors at 200 MHz
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/wilstack.spice
.include @ROOT@/benches/fixture.inc
xdut inp inn outp outn range trim3 trim2 trim1 trim0 iref vdd vddo 0 wilstack

.param amp=0.04
* differential sine, amp volts peak to peak differential at the source
Vsp src_p 0 dc {vcm} sin({vcm} {amp/4} 200meg)
Vsn src_n 0 dc {vcm} sin({vcm} {-amp/4} 200meg)

.control
alterparam trim=@TRIM@
foreach range 0 1
  alterparam rng=$range
  if $range = 0
    set levels = ( 0.04 0.6 1.2 1.6 2.0 )
  else
    set levels = ( 0.04 0.2 0.4 0.56 0.68 0.8 0.92 1.04 )
  end

  * step the input
  foreach level $levels
    alterparam amp=$level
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
    let vo = v(outp) - v(outn)
    let vi = v(inp) - v(inn)
    let ao = 2*sqrt(mean(vo*sin(w*time))^2 + mean(vo*cos(w*time))^2)
    let ai = 2*sqrt(mean(vi*sin(w*time))^2 + mean(vi*cos(w*time))^2)
    echo "amplitude $range $level $&ai $&ao"
  end
end
echo "transistors_compression done"
.endc
.end
