# ----------------------------------------------------------------------------
# constraint_opensta.tcl  OpenSTA's setup, hold and pulse width lookups
# ----------------------------------------------------------------------------
# LIBERTY=dfxtp_4.lib sta -no_init -exit constraint_opensta.tcl
set here [file dirname [file normalize [info script]]]
read_liberty $::env(LIBERTY)
read_verilog [file join $here constraint_top.v]
link_design constraint_top

# Clock and data slews off both grids (ns)
create_clock -name clk -period 2 [get_ports clk]
set_clock_transition 0.37 [get_clocks clk]
set_input_transition 0.7 [get_ports d]
set_input_delay 0 -clock clk [get_ports d]

foreach {check delay} {setup max hold min} {
    foreach edge {rise fall} {
        puts "point $check $edge"
        report_checks -path_delay $delay -${edge}_to [get_pins r/D] -digits 6
    }
}

# The pulse with the least slack is reported, so each level is made the short one
foreach {level waveform} {high {0 0.6} low {0 1.4}} {
    create_clock -name clk -period 2 -waveform $waveform [get_ports clk]
    set_clock_transition 0.37 [get_clocks clk]
    puts "point pulse $level"
    report_check_types -min_pulse_width -verbose -digits 6
}

# With an ideal clock each pulse table is looked up below its first row
foreach {level waveform} {high {0 0.6} low {0 1.4}} {
    create_clock -name clk -period 2 -waveform $waveform [get_ports clk]
    set_clock_transition 0 [get_clocks clk]
    puts "point pulse_ideal $level"
    report_check_types -min_pulse_width -verbose -digits 6
}
