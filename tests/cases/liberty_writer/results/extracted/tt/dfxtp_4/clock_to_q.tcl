kind clock_to_q corner tt netlist extracted cell dfxtp_4 related CLK pin Q
index_1 {0.02 0.3 1.2}
index_2 {0.001 0.01 0.05 0.2}
cell_rise {
    {0.2811 0.3054 0.3902 0.6731}
    {0.3326 0.3571 0.4417 0.7253}
    {0.4489 0.4730 0.5586 0.8422}
}
cell_fall {
    {0.3102 0.3317 0.4013 0.6125}
    {0.3618 0.3835 0.4531 0.6642}
    {0.4871 0.5089 0.5780 0.7893}
}
rise_transition {
    {0.0312 0.0577 0.1830 0.9107}
    {0.0341 0.0598 0.1851 0.9119}
    {0.0396 0.0642 0.1873 0.9138}
}
fall_transition {
    {0.0287 0.0495 0.1421 0.6602}
    {0.0305 0.0511 0.1437 0.6618}
    {0.0352 0.0548 0.1459 0.6631}
}
refinement {
    added_1 {0.3} added_2 {} checked 24
    worst {
        cell_rise {error_ps 1.21 error_pct 0.41 at {0.11 0.0224}}
        cell_fall {error_ps 0.93 error_pct 0.27 at {0.0775 0.0707}}
        rise_transition {error_ps 1.64 error_pct 1.9 at {0.66 0.0224}}
        fall_transition {error_ps 0.58 error_pct 1.1 at {0.66 0.0316}}
    }
    misses {}
}
transients 36 wall_seconds 19.4 analysis_seconds 0.2
