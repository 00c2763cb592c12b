kind clock_to_q corner tt netlist extracted cell dfxtp_1 related CLK pin Q
index_1 {0.015 0.1 0.6 1.4}
index_2 {0.0008 0.02 0.12}
cell_rise {
    {0.2613 0.3785 0.8542}
    {0.2841 0.4018 0.8771}
    {0.3692 0.4866 0.9623}
    {0.4820 0.5993 1.0744}
}
cell_fall {
    {0.2936 0.3903 0.7715}
    {0.3160 0.4129 0.7938}
    {0.4017 0.4981 0.8793}
    {0.5148 0.6112 0.9921}
}
rise_transition {
    {0.0415 0.2237 1.0412}
    {0.0433 0.2251 1.0428}
    {0.0472 0.2279 1.0459}
    {0.0518 0.2308 1.0493}
}
fall_transition {
    {0.0362 0.1574 0.7016}
    {0.0377 0.1589 0.7033}
    {0.0410 0.1611 0.7059}
    {0.0449 0.1637 0.7084}
}
refinement {
    added_1 {} added_2 {} checked 18
    worst {
        cell_rise {error_ps 0.82 error_pct 0.31 at {0.0387 0.004}}
        cell_fall {error_ps 0.77 error_pct 0.25 at {0.0387 0.004}}
        rise_transition {error_ps 1.12 error_pct 1.6 at {0.245 0.049}}
        fall_transition {error_ps 0.66 error_pct 1.2 at {0.245 0.049}}
    }
    misses {}
}
transients 30 wall_seconds 15.2 analysis_seconds 0.2
