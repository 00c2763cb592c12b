# Made-up test input for flow/extraction_report.tcl, not a measured result
kind setup_fall
corner tt
netlist plain
cell case_dff
related CLK
pin D
index_1 {0.01 0.255 0.5 1.0 1.5}
index_2 {0.01 0.255 0.5 1.0 1.5}
values {
    {0.0800 0.1300 0.1800 0.2300 0.2800}
    {0.0650 0.1150 0.1650 0.2150 0.2650}
    {0.0500 0.1000 0.1500 0.2000 0.2500}
    {0.0350 0.0850 0.1350 0.1850 0.2350}
    {0.0200 0.0700 0.1200 0.1700 0.2200}
}
