kind pin_capacitance corner tt netlist extracted cell dfxtp_4 slew 0.05
pins {
    CLK {rise_capacitance 0.0019321 fall_capacitance 0.0017688 capacitance 0.0018504}
    D {rise_capacitance 0.0016219 fall_capacitance 0.0015473 capacitance 0.0015846}
}
transients 4 wall_seconds 3.1 analysis_seconds 0.01
