kind min_pulse_width corner tt netlist extracted cell dfxtp_1
note {made-up test table: no ngspice run gave these values; each unseen width is the table's own value at its slew less 0.3 ps}
timing_type min_pulse_width
related CLK
pin CLK
index_1 {0.01 0.255 0.5 1 1.5}
high {0.19045 0.201475 0.2125 0.235 0.2575}
low {0.14035 0.148925 0.1575 0.175 0.1925}
reference {0.301 0.3255 0.35 0.4 0.45}
refinement {added {} checked 9 measured 14 bound_pct 2.5 bound_ps 1 misses {} worst {high {error_ps 0.2 bound_ps 5.1 at 0.1325} low {error_ps 0.1 bound_ps 3.7 at 0.1325}}}
ideal_ramp_ps 1
unseen {
    {0 0.1897 0.1397}
    {0.005 0.189925 0.139875}
    {0.1 0.1942 0.1432}
    {0.1815 0.1978675 0.1460525}
    {0.4265 0.2088925 0.1546275}
    {0.85 0.22795 0.16945}
    {1.35 0.25045 0.18695}
}
step_check {points 10 moved_ps 0.04}
searches 20 transients 300 wall_seconds 60.0 analysis_seconds 50.0
