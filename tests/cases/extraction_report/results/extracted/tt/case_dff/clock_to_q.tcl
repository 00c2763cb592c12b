# Made-up test input for flow/extraction_report.tcl, not a measured result
kind clock_to_q
corner tt
netlist extracted
cell case_dff
related CLK
pin Q
index_1 {0.01 0.25 0.5 1.5}
index_2 {0.001 0.01 0.03 0.1}
cell_rise {
    {0.2500 0.2600 0.2800 0.3400}
    {0.3500 0.3600 0.3800 0.4400}
    {0.4500 0.4600 0.4800 0.5400}
    {0.6500 0.6600 0.6800 0.7400}
}
cell_fall {
    {0.1100 0.1300 0.1600 0.2600}
    {0.1900 0.2100 0.2400 0.3400}
    {0.2700 0.2900 0.3200 0.4200}
    {0.4300 0.4500 0.4800 0.5800}
}
rise_transition {{0.03 0.04 0.06 0.13} {0.03 0.04 0.06 0.13} {0.04 0.05 0.07 0.14} {0.06 0.07 0.09 0.16}}
fall_transition {{0.03 0.04 0.06 0.12} {0.03 0.04 0.06 0.12} {0.04 0.05 0.07 0.13} {0.06 0.07 0.09 0.15}}
transients 16 wall_seconds 1.0
