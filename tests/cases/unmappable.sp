* Instance of a cell that is defined nowhere
.include hier_cells.spice
X1 a b c 0 vddo stage
X2 a b mystery_cell
.control
listing e > expanded.lst
quit
.endc
.end
