* Wilstack model bench, transistors in AC
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/wilstack.spice
.include @ROOT@/benches/fixture.inc
.include @ROOT@/benches/trim_search.inc
xdut inp inn outp outn range trim3 trim2 trim1 trim0 iref vdd vddo 0 wilstack

Vsp src_p 0 dc {vcm} ac 0.5
Vsn src_n 0 dc {vcm} ac -0.5

* differential test current into the outputs, off for the gain
Iop outp 0 dc 0 ac 0
Ion outn 0 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
* high range first, on the operating point that ends the trim search
* The search leaves the high range at the code it found and the corner's
* supplies, so only the low range needs a reset.
foreach range 1 0
  if $range = 0
    alterparam rng=0
    reset
    foreach m $wellmodels
      altermod $m rs=0
    end
    op
  end

  * sink and supply currents
  let iside = (v(vddo) - (v(outp) + v(outn))/2)/50
  let idd = -i(vdd)
  let iddo = -i(vddo) - 2*iside
  let run_vdd = v(vdd)
  let run_vddo = v(vddo)
  echo "operating point $range $&iside $&idd $&iddo $&run_vdd $&run_vddo"

  * gain
  ac dec 50 10k 20g
  let h = (v(outp) - v(outn))/(v(inp) - v(inn))
  wrdata transistors_r{$range}.txt h

  * loaded output impedance, a side
  alter vsp acmag=0
  alter vsn acmag=0
  alter iop acmag=0.5
  alter ion acmag=-0.5
  ac dec 50 10k 20g
  let z = v(outn) - v(outp)
  wrdata output_r{$range}.txt z
end
echo "transistors_ac done"
.endc
.end
