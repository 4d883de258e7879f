* Wilstack testbench fixture

* pin settings
* rng selects the range, trim is the trim code 0 to 15, and toggle flips the
* range pin once at t_toggle.
.param rng=1 trim=8 toggle=0 t_toggle=1
.param vcm=1.3

* supplies
* Each rail ramps from its _from share to its _on share of the corner's value
* over ramp_time; the defaults hold both rails at their corner values.
.param vdd_from=1 vdd_on=1 vddo_from=1 vddo_on=1 iref_on=1 ramp_time=1n
Vdd vdd 0 pwl(0 {vdd*vdd_from} {ramp_time} {vdd*vdd_on})
Vddo vddo 0 pwl(0 {vddo*vddo_from} {ramp_time} {vddo*vddo_on})

* reference current with a real source impedance
* The source is a mirror on vdd, so it loses its current as iref comes within
* 0.3 V of vdd and gives none while vdd is down.
Biref 0 iref i = {100u*iref_on}*min(1, max(0, (v(vdd) - v(iref))/0.3))
Rref iref 0 1meg
Cref iref 0 0.2p

* static pins through 1 kohm
* Each pin is driven from the core rail, as the logic that sets it would be.
* pin_r = 1e12 leaves every pin open.
.param pin_r=1k
.param bit3={floor(trim/8)} bit2={floor(trim/4)-2*floor(trim/8)}
.param bit1={floor(trim/2)-2*floor(trim/4)} bit0={trim-2*floor(trim/2)}
.param flip={toggle*(1-2*rng)}
Brange range_src 0 v = v(vdd)*(rng + flip*min(1, max(0, (time - t_toggle)/0.2n)))
Rrange range_src range {pin_r}
Btrim3 trim3_src 0 v = v(vdd)*bit3
Rtrim3 trim3_src trim3 {pin_r}
Btrim2 trim2_src 0 v = v(vdd)*bit2
Rtrim2 trim2_src trim2 {pin_r}
Btrim1 trim1_src 0 v = v(vdd)*bit1
Rtrim1 trim1_src trim1 {pin_r}
Btrim0 trim0_src 0 v = v(vdd)*bit0
Rtrim0 trim0_src trim0 {pin_r}

* input from 50 ohm per side
Rsp src_p inp 50
Rsn src_n inn 50
Cpadp inp 0 0.2p
Cpadn inn 0 0.2p

* line, 50 ohm per side to vddo with 0.5 pF
Rlp vddo outp 50
Clp outp 0 0.5p
Rln vddo outn 50
Cln outn 0 0.5p

* well-diode series resistance
* The kit's well-diode cards set a series resistance of 900e-12 ohm, which
* ngspice divides by the area in square microns: a conductance near 1e13 S on
* an inner node. That resistance is zero to every figure a bench reads, but the
* conductance costs about ten Newton iterations a time point, puts noise of
* milliamps on the supply currents and stops transients on 'timestep too
* small' (design note 'Well diodes in ngspice'). Every bench sets it to zero
* after each reset with
*   foreach m $wellmodels
*     altermod $m rs=0
*   end
* The list holds every well diode under xdut, in the leaves and in the top
* level, and the tests compare it with the cells.
.control
set wellmodels = (
+ xdut.xdwsp:diodeint
+ xdut.xdwsn:diodeint
+ xdut.xdwbsw:diodeint
+ xdut.xdnwpair:sky130_fd_pr__model__parasitic__diode_ps2dn_diode
+ xdut.xloop.xwellss:diodeint
+ xdut.xloop.xwellsr:diodeint
+ xdut.xfollow.xwfp:diodeint
+ xdut.xfollow.xwfn:diodeint
+ xdut.xfollow.xsub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode
+ xdut.xdwlp:diodeint
+ xdut.xdwln:diodeint
+ xdut.xdwp:diodeint
+ xdut.xdwn:diodeint
+ xdut.xdnw:sky130_fd_pr__model__parasitic__diode_ps2dn_diode
+ xdut.xbias.xdwr:diodeint
+ xdut.xbias.xdnr:sky130_fd_pr__model__parasitic__diode_ps2dn_diode
+ )
.endc
