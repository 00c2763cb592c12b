.include @NETLIST@
.end
