* Wilstack model bench, whole driver in AC
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/wilstack.spice
.include @ROOT@/benches/fixture.inc
.include @ROOT@/benches/trim_search.inc
xdut inp inn outp outn range trim3 trim2 trim1 trim0 iref vdd vddo 0 wilstack

Vsp src_p 0 dc {vcm} ac 0.5
Vsn src_n 0 dc {vcm} ac -0.5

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
  let run_vdd = v(vdd)
  let run_vddo = v(vddo)
  echo "operating point $range $&run_vdd $&run_vddo"

  * gain
  ac dec 50 10k 20g
  let h = (v(outp) - v(outn))/(v(inp) - v(inn))
  wrdata transistors_r{$range}.txt h
end
echo "transistors_ac done"
.endc
.end
