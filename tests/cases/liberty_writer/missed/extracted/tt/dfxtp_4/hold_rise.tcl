kind hold_rise corner tt netlist extracted cell dfxtp_4
note {made-up test table: no ngspice run gave these values}
timing_type hold_rising
related CLK
pin D
edge rise
index_1 {0.01 0.255 0.5 1 1.5}
index_2 {0.01 0.255 0.5 1 1.5}
values {
    {-0.0335806 -0.0404553 -0.04733 -0.06136 -0.07539}
    {-0.0164453 -0.02368015 -0.030915 -0.04568 -0.060445}
    {0.00069 -0.006905 -0.0145 -0.03 -0.0455}
    {0.03566 0.02733 0.019 0.002 -0.015}
    {0.07063 0.061565 0.0525 0.034 0.0155}
}
reference {0.31121 0.34061 0.37001 0.43001 0.49001}
refinement {added_1 {} added_2 {} checked 112 bound_ps 2 missed 0 error_ps {} at {}}
unseen {
    {0.62 1.2 -0.024664}
    {1.23 0.33 0.0393246}
}
step_check {points 4 moved_ps 0.05}
searches 180 transients 1500 wall_seconds 300.0 analysis_seconds 250.0
