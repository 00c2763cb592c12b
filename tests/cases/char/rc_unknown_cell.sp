* RC testbench naming a subcircuit that does not exist
Vdrive drive 0 pwl(0 0 1n 0 1.001n 1)
R1 drive far 1k
X1 far 0 no_such_cell
.end
