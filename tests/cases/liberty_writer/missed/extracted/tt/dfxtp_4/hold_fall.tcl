kind hold_fall corner tt netlist extracted cell dfxtp_4
note {made-up test table: no ngspice run gave these values}
timing_type hold_rising
related CLK
pin D
edge fall
index_1 {0.01 0.255 0.5 1 1.5}
index_2 {0.01 0.255 0.5 1 1.5}
values {
    {-0.0603404 -0.0650052 -0.06967 -0.07919 -0.08871}
    {-0.0395252 -0.0444301 -0.049335 -0.059345 -0.069355}
    {-0.01871 -0.023855 -0.029 -0.0395 -0.05}
    {0.02377 0.018135 0.0125 0.001 -0.0105}
    {0.06625 0.060125 0.054 0.0415 0.029}
}
reference {0.31121 0.34061 0.37001 0.43001 0.49001}
refinement {added_1 {} added_2 {} checked 112 bound_ps 2 missed 1 error_ps 2.6 at {1.25 0.75}}
unseen {
    {0.62 1.2 -0.037576}
}
step_check {points 4 moved_ps 0.05}
searches 180 transients 1500 wall_seconds 300.0 analysis_seconds 250.0
