# Made-up test input for flow/extraction_report.tcl, not a measured result
kind setup_rise
corner tt
netlist plain
cell case_dff
related CLK
pin D
index_1 {0.01 0.255 0.5 1.0 1.5}
index_2 {0.01 0.255 0.5 1.0 1.5}
values {
    {0.0400 0.0900 0.1400 0.1900 0.2400}
    {0.0250 0.0750 0.1250 0.1750 0.2250}
    {0.0100 0.0600 0.1100 0.1600 0.2100}
    {-0.0050 0.0450 0.0950 0.1450 0.1950}
    {-0.0200 0.0300 0.0800 0.1300 -0.0200}
}
