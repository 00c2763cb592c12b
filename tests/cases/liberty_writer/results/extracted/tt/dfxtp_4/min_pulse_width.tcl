kind min_pulse_width corner tt netlist extracted cell dfxtp_4
note {made-up test table: no ngspice run gave these values}
timing_type min_pulse_width
related CLK
pin CLK
index_1 {0.01 0.255 0.5 1 1.5}
high {0.2105 0.22275 0.235 0.26 0.285}
low {0.1504 0.1602 0.17 0.19 0.21}
reference {0.301 0.3255 0.35 0.4 0.45}
step_check {points 2 moved_ps 0.04}
searches 20 transients 300 wall_seconds 60.0 analysis_seconds 50.0
