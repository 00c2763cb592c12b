# ----------------------------------------------------------------------------
# garbled_cell.tcl  run_char_job given cell definitions with faults
# ----------------------------------------------------------------------------
set good {
    name       dfxtp_4
    kit_cell   sky130_fd_sc_hd__dfxtp_4
    ports      {CLK D VGND VNB VPB VPWR Q}
    supplies   {VPWR power VPB nwell VGND ground VNB pwell}
    inputs     {CLK D}
    outputs    {Q}
    clock      CLK
    arcs {
        {kind clock_to_q related CLK pin Q data D timing_type rising_edge timing_sense non_unate}
    }
}

set cases [list \
    [dict remove $good clock] \
    [dict replace $good inputs {CLK D RESET_B}] \
    [dict replace $good ports {CLK D VGND VNB VPB VPWR Q RESET_B}] \
    [dict replace $good supplies {VPWR power VPB nwell VGND ground VNB body}] \
    [dict replace $good arcs {}] \
    $good]

foreach cell $cases {
    if {[catch {
        run_char_job -job clock_to_q -name garbled -run_dir build/test/char/garbled \
            -deck decks/clock_to_q.sp -kit_lib nokit.lib -spinit nokit.spinit \
            -models nokit.spice -section tt -netlist none.spice \
            -cell $cell -cell_file cells/garbled.tcl -vdd 1.8 -temp 25
    } message]} {
        puts $message
    } else {
        puts "accepted"
    }
}

# A corner voltage that is not the kit's
set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set spinit [file join $::env(PDK_ROOT) sky130A libs.tech combined spinit]
if {[catch {
    run_char_job -job clock_to_q -name garbled -run_dir build/test/char/garbled \
        -deck decks/clock_to_q.sp -kit_lib $kit -spinit $spinit \
        -models nokit.spice -section tt -netlist none.spice \
        -cell $good -cell_file cells/garbled.tcl -vdd 1.44 -temp 25
} message]} {
    puts $message
} else {
    puts "accepted"
}
