kind setup_rise corner tt netlist extracted cell dfxtp_1
note {made-up test table: no ngspice run gave these values}
timing_type setup_rising
related CLK
pin D
edge rise
index_1 {0.01 0.255 0.5 1 1.5}
index_2 {0.01 0.255 0.5 1 1.5}
values {
    {0.0545612 0.0646356 0.07471 0.09527 0.11583}
    {0.0337656 0.0445603 0.055355 0.077385 0.099415}
    {0.01297 0.024485 0.036 0.0595 0.083}
    {-0.02947 -0.016485 -0.0035 0.023 0.0495}
    {-0.07191 -0.057455 -0.043 -0.0135 0.016}
}
reference {0.31121 0.34061 0.37001 0.43001 0.49001}
refinement {added_1 {} added_2 {} checked 112 bound_ps 2 missed 0 error_ps {} at {}}
unseen {
    {0.11 0.9 0.084638}
    {0.8 0.05 -0.01207}
    {1.3 0.4 -0.03396}
}
step_check {points 4 moved_ps 0.05}
searches 180 transients 1500 wall_seconds 300.0 analysis_seconds 250.0
