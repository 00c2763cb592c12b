# ----------------------------------------------------------------------------
# expected.tcl  hand calculation of the trade-off from the tables
# ----------------------------------------------------------------------------
# sneakpulse tests/cases/tradeoff/expected.tcl LIBRARY
lassign $argv library
set cell       sky130_fd_sc_hd__dfxtp_1
set period     2.0
set clock_slew [dict create ideal 0.0 slewed 0.5]

# ----------------------------------------------------------------------------
# Load on r1/Q
# ----------------------------------------------------------------------------
# The only load on r1/Q is r2's D pin, at its rise or fall capacitance by the
# edge of Q
set handle [open $library]
set text [read $handle]
close $handle
set pin_d [string first {pin ("D")} $text]
if {$pin_d < 0} { error "$library: no pin D" }
foreach edge {rise fall} {
    if {![regexp -start $pin_d "${edge}_capacitance : (\[0-9.\]+);" $text -> load($edge)]} {
        error "$library: no ${edge}_capacitance on pin D"
    }
}

# ----------------------------------------------------------------------------
# Lookups
# ----------------------------------------------------------------------------
proc table {pin timing_type name} {
    read_liberty_table $::library $::cell $pin CLK $timing_type $name
}

proc at {table x1 x2} {
    lookup_table -index_1 [dict get $table index_1] -index_2 [dict get $table index_2] \
        -values [dict get $table values] -at [list $x1 $x2]
}

# The setup tables are indexed by clock slew, then by the slew at D
foreach edge {rise fall} {
    set delay($edge)      [table Q rising_edge cell_$edge]
    set transition($edge) [table Q rising_edge ${edge}_transition]
    set setup($edge)      [table D setup_rising ${edge}_constraint]
}

# ----------------------------------------------------------------------------
# Worst edge of each run
# ----------------------------------------------------------------------------
foreach run {ideal slewed} {
    set slew [dict get $clock_slew $run]
    foreach edge {rise fall} {
        set clock_to_q [at $delay($edge) $slew $load($edge)]
        set data_slew  [at $transition($edge) $slew $load($edge)]
        set setup_time [at $setup($edge) $slew $data_slew]
        set slack      [expr {$period - $clock_to_q - $setup_time}]
        set figures($edge) [list $edge $clock_to_q $data_slew $setup_time $slack]
    }
    set rise_slack [lindex $figures(rise) end]
    set fall_slack [lindex $figures(fall) end]
    if {abs($rise_slack - $fall_slack) < 1e-6} {
        error "$run run: rise and fall give the same slack, so the worst edge is not defined"
    }
    set result($run) [expr {$rise_slack < $fall_slack ? $figures(rise) : $figures(fall)}]
    puts [format "%s %s %.6f %.6f %.6f %.6f" $run {*}$result($run)]
}
puts [format "change %.6f" [expr {[lindex $result(slewed) end] - [lindex $result(ideal) end]}]]
