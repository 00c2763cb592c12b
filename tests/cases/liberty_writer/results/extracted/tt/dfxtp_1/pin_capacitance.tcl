kind pin_capacitance corner tt netlist extracted cell dfxtp_1 slew 0.05
pins {
    CLK {rise_capacitance 0.0018417 fall_capacitance 0.0016935 capacitance 0.0017676}
    D {rise_capacitance 0.0017042 fall_capacitance 0.0016288 capacitance 0.0016665}
}
transients 4 wall_seconds 3.0 analysis_seconds 0.01
