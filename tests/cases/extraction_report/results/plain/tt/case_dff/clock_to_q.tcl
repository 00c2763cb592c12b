# Made-up test input for flow/extraction_report.tcl, not a measured result
kind clock_to_q
corner tt
netlist plain
cell case_dff
related CLK
pin Q
index_1 {0.01 0.25 0.5 1.5}
index_2 {0.001 0.01 0.03 0.1}
cell_rise {
    {0.2000 0.2100 0.2300 0.2900}
    {0.3000 0.3100 0.3300 0.3900}
    {0.4000 0.4100 0.4300 0.4900}
    {0.6000 0.6100 0.6300 0.6900}
}
cell_fall {
    {0.1000 0.1200 0.1500 0.2500}
    {0.1800 0.2000 0.2300 0.3300}
    {0.2600 0.2800 0.3100 0.4100}
    {0.4200 0.4400 0.4700 0.5700}
}
rise_transition {{0.02 0.03 0.05 0.12} {0.02 0.03 0.05 0.12} {0.03 0.04 0.06 0.13} {0.05 0.06 0.08 0.15}}
fall_transition {{0.02 0.03 0.05 0.11} {0.02 0.03 0.05 0.11} {0.03 0.04 0.06 0.12} {0.05 0.06 0.08 0.14}}
transients 16 wall_seconds 1.0
