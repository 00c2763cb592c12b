* ----------------------------------------------------------------------------
* reference.spice  reference extraction of a small cell
* ----------------------------------------------------------------------------
.subckt sky130_fd_sc_hd__case A Y VGND VPWR
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.1664 ps=1.8 w=0.64 l=0.15
X2 a_95_47 A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
Cw0 A VGND 1e-15
Cw1 Y VGND 2e-15
Cw2 A Y 5e-16
Cw3 A VPWR 1e-15
Cw4 VGND VPWR 7e-15
Cw5 a_95_47 VGND 3e-17
.ends sky130_fd_sc_hd__case
