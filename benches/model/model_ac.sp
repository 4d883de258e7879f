* Wilstack model bench, model in AC
.param vdd=@VDD@ vddo=@VDDO@
.include @ROOT@/benches/fixture.inc
.include @CARD@
ndut inp inn outp outn range vdd vddo 0 wilstack_fit

Vsp src_p 0 dc {vcm} ac 0.5
Vsn src_n 0 dc {vcm} ac -0.5

.control
pre_osdi @OSDI@
.endc

.control
set wr_singlescale
set wr_vecnames
foreach range 0 1
  alterparam rng=$range
  reset
  ac dec 50 10k 20g
  let h = (v(outp) - v(outn))/(v(inp) - v(inn))
  wrdata model_r{$range}.txt h
end
echo "model_ac done"
.endc
.end
