* ----------------------------------------------------------------------------
* node_over.spice  node A 1.1% above the reference
* ----------------------------------------------------------------------------
.subckt sky130_fd_sc_hd__case A Y VGND VPWR
X0 a_95_47# A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.1664 ps=1.8 w=0.64 l=0.15
X2 Y A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
C0 VPWR VGND 7f
C1 a_95_47# VGND 0.03f
C2 Y VGND 2f
C3 A Y 0.2f
C4 VGND A 1.0275f
C5 Y A 0.3f
C6 VPWR A 1f
C7 a_95_47# VPWR 0
.ends
