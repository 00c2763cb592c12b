# ----------------------------------------------------------------------------
# wrong_name.tcl  cell file that names another cell
# ----------------------------------------------------------------------------
set cell {
    name       dfxtp_1
    kit_cell   sky130_fd_sc_hd__dfxtp_1
}
