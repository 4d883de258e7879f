# Well diodes in ngspice

The kit's p-well and deep n-well diode cards (pw2dn and ps2dn) give a series resistance of 900e-12 ohm. ngspice reads their area in square microns and divides the resistance by it, so each diode gets an inner node tied to its anode by about 1e11 to 1e13 S. That resistance is zero to every figure the testbenches read, but it is not zero to the solver. Each transient needed about ten Newton iterations a time point instead of two, the supply currents carried milliamps of noise, and the stress, power and linearity runs stopped on 'timestep too small' at vdd's branch. The first CI run of the whole driver took 6086 s and gave no transient figure.

Every testbench now sets the series resistance of each well-diode model to zero after each `reset`:

    foreach m $wellmodels
      altermod $m rs=0
    end

benches/fixture.inc sets `wellmodels` to every well diode under `xdut`, and a test compares that list with the cells, so a new p-well must be added there too. The block testbenches name their own diodes. With the fix, a 5 ns transient of the whole driver takes 1.5 s instead of 66 s, and the output swing agrees with a run without the diodes to 0.1 mV. A whole `signoff run` takes about 3 minutes on two cores.

Setting the resistance to the value the card seems to intend (900 ohm square microns, 3.6 ohm for a 250 um² well) was tried too. It kept the inner node and made the sequencing runs slower still.

Before this fix the deep n-wells were tied to their rails through ideal 10 and 50 ohm resistors, which helped some transients through. They are not kit devices, and the displacement current through them lifted a deep n-well 0.6 mV over vddo, a junction ratio of 1.0002. The wells now tie straight to their rails.

The timings and the swing comparison are from a 5 ns transient of the whole driver at tt through the block runner that `signoff sim` has since replaced, on the schematic, on 2026-12-22. The 6086 s and the 3 minutes are whole CI runs of the same day.
