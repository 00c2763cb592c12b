# ----------------------------------------------------------------------------
# bad_command.tcl  cell file that calls an unknown command
# ----------------------------------------------------------------------------
set drive 4
set cell [list name bad_command kit_cell [kit_cell_of dfxtp $drive]]
