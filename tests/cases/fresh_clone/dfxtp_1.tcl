# ----------------------------------------------------------------------------
# dfxtp_1.tcl  dfxtp_1 with its clock-to-Q arc only, for the fresh-clone test
# ----------------------------------------------------------------------------
set cell {
    name       dfxtp_1
    kit_cell   sky130_fd_sc_hd__dfxtp_1
    ports      {CLK D VGND VNB VPB VPWR Q}
    supplies   {VPWR power VPB nwell VGND ground VNB pwell}
    inputs     {CLK D}
    outputs    {Q}
    clock      CLK
    storage    {ff {IQ IQ_N} clocked_on CLK next_state D}
    functions  {Q IQ}
    arcs {
        {kind clock_to_q related CLK pin Q data D timing_type rising_edge timing_sense non_unate}
    }
}
