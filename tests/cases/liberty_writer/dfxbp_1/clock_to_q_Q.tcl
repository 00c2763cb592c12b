kind clock_to_q corner ff netlist extracted cell dfxbp_1 related CLK pin Q
index_1 {0.01 0.25 1.1}
index_2 {0.0006 0.015 0.09 0.35}
cell_rise {
    {0.1905 0.2377 0.4512 1.1286}
    {0.2233 0.2706 0.4839 1.1611}
    {0.3101 0.3572 0.5707 1.2480}
}
cell_fall {
    {0.2057 0.2468 0.4190 0.9734}
    {0.2389 0.2801 0.4522 1.0065}
    {0.3264 0.3675 0.5397 1.0941}
}
rise_transition {
    {0.0251 0.0919 0.4406 1.5902}
    {0.0274 0.0936 0.4421 1.5917}
    {0.0330 0.0978 0.4447 1.5939}
}
fall_transition {
    {0.0233 0.0811 0.3752 1.6207}
    {0.0259 0.0830 0.3768 1.6223}
    {0.0308 0.0869 0.3794 1.6248}
}
refinement {
    added_1 {} added_2 {0.35} checked 24
    worst {
        cell_rise {error_ps 1.02 error_pct 0.36 at {0.05 0.0949}}
        cell_fall {error_ps 0.88 error_pct 0.31 at {0.05 0.0949}}
        rise_transition {error_ps 2.71 error_pct 1.4 at {0.525 0.0367}}
        fall_transition {error_ps 2.26 error_pct 1.3 at {0.525 0.0367}}
    }
    misses {}
}
transients 36 wall_seconds 12.8 analysis_seconds 0.2
