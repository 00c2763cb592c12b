kind hold_rise corner tt netlist extracted cell dfxtp_1
note {made-up test table: no ngspice run gave these values}
timing_type hold_rising
related CLK
pin D
edge rise
index_1 {0.01 0.255 0.5 1 1.5}
index_2 {0.01 0.255 0.5 1 1.5}
values {
    {-0.0285805 -0.03447275 -0.040365 -0.05239 -0.064415}
    {-0.01242275 -0.018615125 -0.0248075 -0.037445 -0.0500825}
    {0.003735 -0.0027575 -0.00925 -0.0225 -0.03575}
    {0.03671 0.029605 0.0225 0.008 -0.0065}
    {0.069685 0.0619675 0.05425 0.0385 0.02275}
}
reference {0.31121 0.34061 0.37001 0.43001 0.49001}
refinement {added_1 {} added_2 {} checked 112 bound_ps 2 missed 0 error_ps {} at {}}
unseen {
    {0.11 0.9 -0.042935}
    {0.8 0.05 0.0208}
    {1.3 0.4 0.0435}
}
step_check {points 4 moved_ps 0.05}
searches 180 transients 1500 wall_seconds 300.0 analysis_seconds 250.0
