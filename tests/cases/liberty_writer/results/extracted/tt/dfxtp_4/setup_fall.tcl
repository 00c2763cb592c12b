kind setup_fall corner tt netlist extracted cell dfxtp_4
note {made-up test table: no ngspice run gave these values}
timing_type setup_rising
related CLK
pin D
edge fall
index_1 {0.01 0.255 0.5 1 1.5}
index_2 {0.01 0.255 0.5 1 1.5}
values {
    {0.1175008 0.1322204 0.14694 0.17698 0.20702}
    {0.0905704 0.1057702 0.12097 0.15199 0.18301}
    {0.06364 0.07932 0.095 0.127 0.159}
    {0.00868 0.02534 0.042 0.076 0.11}
    {-0.04628 -0.02864 -0.011 0.025 0.061}
}
reference {0.31121 0.34061 0.37001 0.43001 0.49001}
refinement {added_1 {} added_2 {} checked 112 bound_ps 2 missed 0 error_ps {} at {}}
unseen {
    {0.05 0.12 0.118548}
    {0.37 0.7 0.123172}
    {0.62 1.2 0.127052}
    {1.23 0.33 0.0078472}
}
step_check {points 4 moved_ps 0.05}
searches 180 transients 1500 wall_seconds 300.0 analysis_seconds 250.0
