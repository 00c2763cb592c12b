# ----------------------------------------------------------------------------
# dfxbp_1.tcl  flip-flop with Q and Q_N, writer test cell
# ----------------------------------------------------------------------------
set cell {
    name       dfxbp_1
    kit_cell   sky130_fd_sc_hd__dfxbp_1
    ports      {CLK D VGND VNB VPB VPWR Q Q_N}
    supplies   {VPWR power VPB nwell VGND ground VNB pwell}
    inputs     {CLK D}
    outputs    {Q Q_N}
    clock      CLK
    storage    {ff {IQ IQ_N} clocked_on CLK next_state D}
    functions  {Q IQ Q_N IQ_N}
    arcs {
        {kind clock_to_q related CLK pin Q data D timing_type rising_edge timing_sense non_unate}
        {kind clock_to_q related CLK pin Q_N data D timing_type rising_edge timing_sense non_unate}
    }
}
