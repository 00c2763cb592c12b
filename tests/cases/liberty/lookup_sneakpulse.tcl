# ----------------------------------------------------------------------------
# lookup_sneakpulse.tcl  project lookup of lookup_buf's cell_rise
# ----------------------------------------------------------------------------
lassign $argv library slew load
set table [read_liberty_table $library lookup_buf Y A combinational cell_rise]
set value [lookup_table -index_1 [dict get $table index_1] -index_2 [dict get $table index_2] \
               -values [dict get $table values] -at [list $slew $load]]
puts [format %.9f $value]
