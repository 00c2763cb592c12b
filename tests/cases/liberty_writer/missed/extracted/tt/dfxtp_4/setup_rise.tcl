kind setup_rise corner tt netlist extracted cell dfxtp_4
note {made-up test table: no ngspice run gave these values}
timing_type setup_rising
related CLK
pin D
edge rise
index_1 {0.01 0.255 0.5 0.75 1 1.5}
index_2 {0.01 0.255 0.5 1 1.5}
values {
    {0.061551 0.0726005 0.08365 0.1062 0.12875}
    {0.0395255 0.05117525 0.062825 0.0866 0.110375}
    {0.0175 0.02975 0.042 0.067 0.092}
    {-0.004975 0.0078875 0.02075 0.047 0.07325}
    {-0.02745 -0.013975 -0.0005 0.027 0.0545}
    {-0.0724 -0.0577 -0.043 -0.013 0.017}
}
reference {0.31121 0.34061 0.37001 0.40001 0.43001 0.49001}
refinement {added_1 {0.75} added_2 {} checked 112 bound_ps 2 missed 1 error_ps 4.2 at {0.3775 0.0775}}
unseen {
    {0.05 0.12 0.06176}
    {0.37 0.7 0.06459}
    {0.62 1.2 0.06694}
    {1.23 0.33 -0.027691}
}
step_check {points 4 moved_ps 0.05}
searches 180 transients 1500 wall_seconds 300.0 analysis_seconds 250.0
