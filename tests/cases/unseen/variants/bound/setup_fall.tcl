kind setup_fall corner tt netlist extracted cell dfxtp_4
note {made-up test table: no ngspice run gave these values}
timing_type setup_rising
related CLK
pin D
edge fall
index_1 {0.1 0.5 1.3}
index_2 {0.1 0.5 1.3}
values {
    {0.0951 0.1155 0.1563}
    {0.0555 0.0775 0.1215}
    {-0.0237 0.0015 0.0519}
}
reference {0.322 0.37 0.466}
refinement {added_1 {} added_2 {} checked 12 bound_ps 2 missed 0 error_ps {} at {}}
unseen {
    {0.2 0.3 0.0964}
    {0.9 1.1 0.07189}
}
searches 40 transients 600 wall_seconds 90.0 analysis_seconds 70.0
