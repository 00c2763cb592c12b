kind setup_rise corner tt netlist extracted cell dfxtp_4
note {made-up test table: no ngspice run gave these values}
timing_type setup_rising
related CLK
pin D
edge rise
index_1 {0.1 0.5 1.3}
index_2 {0.1 0.5 1.3}
values {
    {0.0461 0.0625 0.0953}
    {0.0145 0.0325 0.0685}
    {-0.0487 -0.0275 0.0149}
}
reference {0.322 0.37 0.466}
refinement {added_1 {} added_2 {} checked 12 bound_ps 2 missed 0 error_ps {} at {}}
unseen {
    {0.2 0.3 0.0456}
    {0.9 1.1 0.0294}
}
searches 40 transients 600 wall_seconds 90.0 analysis_seconds 70.0
