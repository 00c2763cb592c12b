* Netlist whose subcircuit is not the cell that the job asks for
.subckt sky130_fd_sc_hd__other CLK D VGND VNB VPB VPWR Q
R1 D Q 1k
.ends sky130_fd_sc_hd__other
