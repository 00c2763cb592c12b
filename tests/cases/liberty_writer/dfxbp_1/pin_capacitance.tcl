kind pin_capacitance corner ff netlist extracted cell dfxbp_1 slew 0.04
pins {
    CLK {rise_capacitance 0.0020133 fall_capacitance 0.0018862 capacitance 0.0019497}
    D {rise_capacitance 0.0015608 fall_capacitance 0.0014951 capacitance 0.0015279}
}
transients 4 wall_seconds 2.7 analysis_seconds 0.01
