* dfxtp_4 holding resistance against Q displacement, Q held low
.lib @MODELS@ tt
.include @NETLIST@
.temp 25
vvdd vpwr 0 1.8
vd d 0 0
vc clk 0 0
vq q 0 0
xdut clk d 0 0 vpwr vpwr q sky130_fd_sc_hd__dfxtp_4
.nodeset v(xdut.a_1062_300#)=1.8 v(xdut.a_891_413#)=0
.control
dc vq 0 1.8 0.01
let r = v(q)/(-i(vq))
print v(xdut.a_1062_300#)[18] v(xdut.a_1062_300#)[90]
print r[18] r[36] r[54] r[72] r[90] r[108] r[144] r[180]
.endc
.end
