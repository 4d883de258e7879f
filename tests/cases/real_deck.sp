* Real-run case for the peak-stress scan
.include real_cells.spice

* terminal voltages
Vnd nd 0 1.2
Vng ng 0 pwl(0 1.0 1n 1.5 2n 1.0)
Vns ns 0 0.3
Vpd pd 0 0.4
Vpg pg 0 pwl(0 0.6 1n 0.6 1.5n 0.1 2n 0.6)
Vps ps 0 1.6
Vdd vdd 0 pwl(0 1.5 0.5n 1.7 2n 1.7)
Vsup vddo 0 pwl(0 3.0 0.5n 3.3 2n 3.3)

X1 nd ng ns pd pg ps vdd duo

.tran 10p 2n
.control
listing e > expanded.lst
run
write stress.raw
.endc
.end
