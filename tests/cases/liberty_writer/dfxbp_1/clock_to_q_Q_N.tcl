kind clock_to_q corner ff netlist extracted cell dfxbp_1 related CLK pin Q_N
index_1 {0.01 0.25 0.8 1.6}
index_2 {0.0006 0.015 0.09}
cell_rise {
    {0.2316 0.2902 0.5401}
    {0.2648 0.3233 0.5733}
    {0.3275 0.3861 0.6360}
    {0.4062 0.4648 0.7146}
}
cell_fall {
    {0.2518 0.3017 0.5006}
    {0.2847 0.3346 0.5335}
    {0.3481 0.3979 0.5969}
    {0.4263 0.4761 0.6751}
}
rise_transition {
    {0.0287 0.1102 0.5233}
    {0.0309 0.1120 0.5248}
    {0.0352 0.1153 0.5271}
    {0.0401 0.1189 0.5296}
}
fall_transition {
    {0.0264 0.0957 0.4469}
    {0.0288 0.0975 0.4483}
    {0.0329 0.1006 0.4506}
    {0.0377 0.1041 0.4530}
}
refinement {
    added_1 {0.8} added_2 {} checked 27
    worst {
        cell_rise {error_ps 1.31 error_pct 0.42 at {0.05 0.0367}}
        cell_fall {error_ps 1.05 error_pct 0.33 at {0.05 0.0367}}
        rise_transition {error_ps 2.93 error_pct 2.2 at {1.13 0.0367}}
        fall_transition {error_ps 9.75 error_pct 8.6 at {1.13 0.0367}}
    }
    misses {fall_transition}
}
transients 45 wall_seconds 16.1 analysis_seconds 0.3
