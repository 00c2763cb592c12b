kind setup_fall corner tt netlist extracted cell dfxtp_1
note {made-up test table: no ngspice run gave these values}
timing_type setup_rising
related CLK
pin D
edge fall
index_1 {0.01 0.255 0.5 1 1.5}
index_2 {0.01 0.255 0.5 1 1.5}
values {
    {0.1035209 0.11628295 0.129045 0.15509 0.181135}
    {0.07904295 0.092345225 0.1056475 0.132795 0.1599425}
    {0.054565 0.0684075 0.08225 0.1105 0.13875}
    {0.00461 0.019555 0.0345 0.065 0.0955}
    {-0.045345 -0.0292975 -0.01325 0.0195 0.05225}
}
reference {0.31121 0.34061 0.37001 0.43001 0.49001}
refinement {added_1 {} added_2 {} checked 112 bound_ps 2 missed 0 error_ps {} at {}}
unseen {
    {0.11 0.9 0.141591}
    {0.8 0.05 0.02536}
    {1.3 0.4 -0.00162}
}
step_check {points 4 moved_ps 0.05}
searches 180 transients 1500 wall_seconds 300.0 analysis_seconds 250.0
