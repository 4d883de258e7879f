# Power sequencing

The sequencing testbenches hold the driver to the 1.8 V rule in three cases at vdd 1.98 V and vddo 3.45 V: vdd ramped in 10 us with vddo absent, both rails up with iref absent, and vddo ramped in 10 us with vdd absent. The first passes at typical. The other two are open.

## iref absent

With no reference current every sink in the driver is off. The pair drains, the sensed common mode and the common-mode reference's sink drain rise to vdd over gates and bodies at vss, and the worst device sees 1.98 V. A res_high_po of about 600 kohm from vdd into iref was tried as a fallback. It held the sink gates near 0.58 V, but the drains still rose to within 25 mV of vdd, so it was taken out again. The driver needs a start-up bias from vdd that supplies the sinks while iref is missing and steps aside when it is present.

## vddo ramp with vdd absent

The 10 us vddo ramp with vdd held at 0 V stops on 'timestep too small', at 5.26 us with 7.2 pF coupling caps and at 0.94 us with the present 9.0 pF. The follower's source is then floating with its sink off, and its p-well diode is forward biased into the dead vdd rail. Gear integration, tighter and looser tolerances, a 1 ns step limit, 10 ohm in series with both rails and a shunt conductance on every node all stop at the same point or earlier. Removing the follower's or the bias replica's well diodes lets the run finish, which points at the floating follower source. The case has no figure until that node has a defined path.

The figures are from the sequencing testbenches at tt through the block runner that `signoff sim` has since replaced and the CI run, on the schematic, on 2026-12-22.
