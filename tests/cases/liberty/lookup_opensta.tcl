# ----------------------------------------------------------------------------
# lookup_opensta.tcl  OpenSTA table lookups of lookup_buf's cell_rise
# ----------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
read_liberty [file join $here lookup_cell.lib]
read_verilog [file join $here lookup_top.v]
link_design lookup_top

# name, input slew (ns), load (pF); a slew of 0 is the ideal-clock case
set points {
    off_grid          0.1  0.01
    below_first_row   0.0  0.03
}

foreach {name slew load} $points {
    set_input_transition $slew [get_ports A]
    set_load $load [get_ports Y]
    puts "point $name $slew $load"
    report_dcalc -from [get_pins u1/A] -to [get_pins u1/Y] -digits 6
}
