kind hold_fall corner tt netlist extracted cell dfxtp_1
note {made-up test table: no ngspice run gave these values}
timing_type hold_rising
related CLK
pin D
edge fall
index_1 {0.01 0.255 0.5 1 1.5}
index_2 {0.01 0.255 0.5 1 1.5}
values {
    {-0.0563703 -0.06054265 -0.064715 -0.07323 -0.081745}
    {-0.03677765 -0.041130075 -0.0454825 -0.054365 -0.0632475}
    {-0.017185 -0.0217175 -0.02625 -0.0355 -0.04475}
    {0.0228 0.0179 0.013 0.003 -0.007}
    {0.062785 0.0575175 0.05225 0.0415 0.03075}
}
reference {0.31121 0.34061 0.37001 0.43001 0.49001}
refinement {added_1 {} added_2 {} checked 112 bound_ps 2 missed 0 error_ps {} at {}}
unseen {
    {0.11 0.9 -0.062897}
    {0.8 0.05 0.00443}
    {1.3 0.4 0.03754}
}
step_check {points 4 moved_ps 0.05}
searches 180 transients 1500 wall_seconds 300.0 analysis_seconds 250.0
