# Made-up test input for flow/extraction_report.tcl, not a measured result
kind setup_rise
corner tt
netlist extracted
cell case_dff
related CLK
pin D
index_1 {0.01 0.255 0.5 1.0 1.5}
index_2 {0.01 0.255 0.5 1.0 1.5}
values {
    {0.0500 0.1000 0.1500 0.2000 0.2500}
    {0.0350 0.0850 0.1350 0.1850 0.2350}
    {0.0200 0.0700 0.1200 0.1700 0.2200}
    {0.0050 0.0550 0.1050 0.1550 0.2050}
    {-0.0100 0.0400 0.0900 0.1400 -0.0100}
}
