# Made-up test input for flow/extraction_report.tcl, not a measured result
kind setup_fall
corner tt
netlist extracted
cell case_dff
related CLK
pin D
index_1 {0.01 0.255 0.5 1.0 1.5}
index_2 {0.01 0.255 0.5 1.0 1.5}
values {
    {0.0700 0.1200 0.1700 0.2200 0.2700}
    {0.0550 0.1050 0.1550 0.2050 0.2550}
    {0.0400 0.0900 0.1400 0.1900 0.2400}
    {0.0250 0.0750 0.1250 0.1750 0.2250}
    {0.0100 0.0600 0.1100 0.1600 0.2100}
}
