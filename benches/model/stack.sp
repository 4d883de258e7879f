* Wilstack model bench, output stack
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.inc
.include @ROOT@/benches/model/stack_block.inc

* follower stand-in
* 40 ohm is the followers' output resistance, and C_c with R_b to vlg sets
* the lower gates' level as in the driver.
.param gate_amp=0
Vgp gsrc_p 0 dc 0.6 ac 0.5 sin(0.6 {gate_amp/4} 200meg)
Vgn gsrc_n 0 dc 0.6 ac -0.5 sin(0.6 {-gate_amp/4} 200meg)
Rgp gsrc_p cp 40
Rgn gsrc_n cn 40
xccp cp cpm sky130_fd_pr__cap_mim_m3_1 w=67 l=67
xccn cn cnm sky130_fd_pr__cap_mim_m3_1 w=67 l=67
Vmp cpm lg_p 0
Vmn cnm lg_n 0
xrbp vlg lg_p 0 sky130_fd_pr__res_high_po w=0.35 l=310
xrbn vlg lg_n 0 sky130_fd_pr__res_high_po w=0.35 l=310

* differential test current into the outputs, off for the gain
Iop outp 0 dc 0 ac 0
Ion outn 0 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
foreach m $blockwells
  altermod $m rs=0
end

* sink and supply currents
op
let iside = (v(vddo) - (v(outp) + v(outn))/2)/50
let iddo = -i(vddo) - 2*iside
let run_vdd = v(vdd)
let run_vddo = v(vddo)
echo "operating point $&iside $&iddo $&run_vdd $&run_vddo"

* gain from the lower gates
ac dec 50 10k 20g
let h = (v(outp) - v(outn))/(v(lg_p) - v(lg_n))
wrdata stack_gain.txt h

* lower-gate capacitance, a side, at 100 MHz
let cgate = imag(i(vmp)/v(lg_p))/(2*pi*frequency)
meas ac cgate100 find cgate at=100e6
echo "lower gate $&cgate100"

* loaded output impedance, a side
alter vgp acmag=0
alter vgn acmag=0
alter iop acmag=0.5
alter ion acmag=-0.5
ac dec 50 10k 20g
let z = v(outn) - v(outp)
wrdata stack_output.txt z

* step the drive at 200 MHz
foreach level 0.04 0.8 1.4 1.8 2.2 2.6 3.0
  alterparam gate_amp=$level
  reset
  foreach m $blockwells
    altermod $m rs=0
  end
  * settle for three periods and measure the next three
  tran 2p 30n 15n 20p
  linearize v(outp) v(outn) v(lg_p) v(lg_n)
  let w = 2*pi*200e6
  let vo = v(outp) - v(outn)
  let vi = v(lg_p) - v(lg_n)
  let ao = 2*sqrt(mean(vo*sin(w*time))^2 + mean(vo*cos(w*time))^2)
  let ai = 2*sqrt(mean(vi*sin(w*time))^2 + mean(vi*cos(w*time))^2)
  echo "amplitude $level $&ai $&ao"
end
echo "stack done"
.endc
.end
