* Netlist whose include cannot be found
.include no_such_cells.spice
X1 a b c 0 vddo stage
.control
listing e > expanded.lst
quit
.endc
.end
