* Wilstack model bench, long PRBS eye
.param vdd=@VDD@ vddo=@VDDO@
.include @ROOT@/benches/fixture.inc
.include @CARD@
ndut inp inn outp outn range vdd vddo 0 wilstack_fit
.include @SOURCE@

* differential PRBS, amp volts peak to peak differential at the source
.param amp=@AMP@
Vcm cm 0 {vcm}
xprbs bit 0 @PATTERN@_source
Esp src_p cm bit 0 {amp/4}
Esn src_n cm bit 0 {-amp/4}

* keep the ports only, on the points of the fixed step
.save v(inp) v(inn) v(outp) v(outn)
.options interp

.control
pre_osdi @OSDI@
.endc

.control
set wr_singlescale
set wr_vecnames
alterparam rng=@RANGE@
reset
tran @STEP@ @STOP@ 0 @STEP@
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata eye.txt vin vout
echo "eye_model done"
.endc
.end
