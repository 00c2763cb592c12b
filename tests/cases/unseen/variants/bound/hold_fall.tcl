kind hold_fall corner tt netlist extracted cell dfxtp_4
note {made-up test table: no ngspice run gave these values}
timing_type hold_rising
related CLK
pin D
edge fall
index_1 {0.1 0.5 1.3}
index_2 {0.1 0.5 1.3}
values {
    {-0.044 -0.052 -0.068}
    {-0.012 -0.02 -0.036}
    {0.052 0.044 0.028}
}
reference {0.322 0.37 0.466}
refinement {added_1 {} added_2 {} checked 12 bound_ps 2 missed 0 error_ps {} at {}}
unseen {
    {0.3 0.2 -0.0312}
    {1.1 0.7 0.02699}
}
searches 40 transients 600 wall_seconds 90.0 analysis_seconds 70.0
