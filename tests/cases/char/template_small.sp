* small template, @CELL@
.include @NETLIST@
.param vdd=@VDD@
.save @m1[id]
.end
