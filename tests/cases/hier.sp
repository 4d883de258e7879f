* Hierarchy case for the peak-stress scan
.param vdd=1.8 vddo=3.3
.include hier_cells.spice

* supply and stimulus
Vsup VDDO 0 {vddo}
Va A 0 0.5
Vb B 0 0.2
Vc C 0 0.1

X1 A B C 0 VDDO Stage   ; top-level instance
Cwire A 0 10f

.control
listing e > expanded.lst
quit
.endc
.end
