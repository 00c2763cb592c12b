kind min_pulse_width corner tt netlist extracted cell dfxtp_4
note {made-up test table: no ngspice run gave these values; each unseen width is the table's own value at its slew less 0.3 ps}
timing_type min_pulse_width
related CLK
pin CLK
index_1 {0.01 0.255 0.5 1 1.5}
high {0.2105 0.22275 0.235 0.26 0.285}
low {0.1504 0.1602 0.17 0.19 0.21}
reference {0.301 0.3255 0.35 0.4 0.45}
refinement {added {} checked 9 measured 14 bound_pct 2.5 bound_ps 1 misses {} worst {high {error_ps 0.2 bound_ps 5.1 at 0.1325} low {error_ps 0.1 bound_ps 3.7 at 0.1325}}}
ideal_ramp_ps 1
unseen {
    {0 0.2097 0.1497}
    {0.005 0.20995 0.1499}
    {0.1 0.2147 0.1537}
    {0.1815 0.218775 0.15696}
    {0.4265 0.231025 0.16676}
    {0.85 0.2522 0.1837}
    {1.35 0.2772 0.2037}
}
step_check {points 10 moved_ps 0.04}
searches 20 transients 300 wall_seconds 60.0 analysis_seconds 50.0
