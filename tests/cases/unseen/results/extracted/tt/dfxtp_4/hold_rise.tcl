kind hold_rise corner tt netlist extracted cell dfxtp_4
note {made-up test table: no ngspice run gave these values}
timing_type hold_rising
related CLK
pin D
edge rise
index_1 {0.1 0.5 1.3}
index_2 {0.1 0.5 1.3}
values {
    {-0.0261 -0.0345 -0.0513}
    {-0.0025 -0.0125 -0.0325}
    {0.0447 0.0315 0.0051}
}
reference {0.322 0.37 0.466}
refinement {added_1 {} added_2 {} checked 12 bound_ps 2 missed 0 error_ps {} at {}}
unseen {
    {0.2 0.3 -0.0252}
    {0.7 0.9 -0.011}
}
searches 40 transients 600 wall_seconds 90.0 analysis_seconds 70.0
