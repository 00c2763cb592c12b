# ----------------------------------------------------------------------------
# arc_brace.tcl  cell file whose setup arc lacks its closing brace
# ----------------------------------------------------------------------------
set cell {
    name       arc_brace
    kit_cell   sky130_fd_sc_hd__dfxtp_4
    ports      {CLK D VGND VNB VPB VPWR Q}
    supplies   {VPWR power VPB nwell VGND ground VNB pwell}
    inputs     {CLK D}
    outputs    {Q}
    clock      CLK
    storage    {ff {IQ IQ_N} clocked_on CLK next_state D}
    functions  {Q IQ}
    arcs {
        {kind clock_to_q related CLK pin Q data D timing_type rising_edge timing_sense non_unate}
        {kind setup related CLK pin D timing_type setup_rising
        {kind hold related CLK pin D timing_type hold_rising}
        {kind min_pulse_width related CLK pin CLK timing_type min_pulse_width}
    }
}
