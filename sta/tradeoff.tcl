# ----------------------------------------------------------------------------
# tradeoff.tcl  clock slew trade-off of dfxtp_1 in OpenSTA
# ----------------------------------------------------------------------------
# sta -no_init -no_splash -exit sta/tradeoff.tcl
# sta takes no script arguments, so a library other than liberty/tt/dfxtp_1.lib
# comes from TRADEOFF_LIBERTY unless this file is sourced with argv set.

proc fail {message} {
    puts stderr "tradeoff: $message"
    exit 1
}

set here [file dirname [file normalize [info script]]]
set period          2.0
set clock_slew_slow 0.5

if {[info exists argv] && [llength $argv] > 0} {
    set library_path [lindex $argv 0]
} elseif {[info exists ::env(TRADEOFF_LIBERTY)] && $::env(TRADEOFF_LIBERTY) ne ""} {
    set library_path $::env(TRADEOFF_LIBERTY)
} else {
    set library_path [file join [file dirname $here] liberty tt dfxtp_1.lib]
}
if {![file isfile $library_path]} { fail "library $library_path is missing" }

# ----------------------------------------------------------------------------
# OpenSTA commands, catching every message
# ----------------------------------------------------------------------------
# The commands print nothing but their reports when all is well, so a Warning
# or Error line anywhere in the printed text fails the run.
proc quiet {command} {
    sta::redirect_string_begin
    set failed [catch {uplevel #0 $command} message]
    set printed [sta::redirect_string_end]
    if {$failed} { fail "[lindex $command 0]: $message" }
    foreach line [split $printed \n] {
        if {[regexp {^\s*(Warning|Error)} $line]} { fail "[lindex $command 0]: [string trim $line]" }
    }
    return $printed
}

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
quiet [list read_liberty $library_path]
set libraries [get_libs *]
if {[llength $libraries] != 1} { fail "$library_path gave [llength $libraries] libraries" }
set library_name [get_name [lindex $libraries 0]]

# The kit's cells share their names with the project's, so the kit library
# must never be timed in place of ours
if {[string match sky130_fd_sc_* $library_name]} {
    fail "$library_path is the kit library $library_name"
}

quiet [list read_verilog [file join $here tradeoff.v]]
quiet [list link_design tradeoff]
quiet [list read_sdc [file join $here tradeoff.sdc]]

# ----------------------------------------------------------------------------
# Setup path from r1 to r2
# ----------------------------------------------------------------------------
# Returns the figures of the worst r1-to-r2 setup path, each read from exactly
# one line of the report
proc setup_path {run clock_slew} {
    set report [quiet {report_checks -path_delay max -from [get_pins r1/CLK] \
                           -to [get_pins r2/D] -fields {slew cap} -digits 6}]
    if {[string match "*No paths found*" $report]} {
        fail "$run run: OpenSTA found no setup check from r1 to r2"
    }
    set number {(-?[0-9]+\.[0-9]+)}
    set patterns [list \
        start  1 "^Startpoint: (r1) " \
        end    1 "^Endpoint: (r2) " \
        clock  3 "^\\s*$number\\s+$number\\s+$number \\^ r1/CLK " \
        launch 5 "^\\s*$number\\s+$number\\s+$number\\s+$number (\\^|v) r1/Q " \
        data   4 "^\\s*$number\\s+$number\\s+$number (\\^|v) r2/D " \
        setup  2 "^\\s*$number\\s+$number\\s+library setup time$" \
        slack  2 "^\\s*$number\\s+slack \\((MET|VIOLATED)\\)$"]

    foreach {name groups pattern} $patterns {
        set found [regexp -all -inline -line -- $pattern $report]
        if {[llength $found] != $groups + 1} {
            puts stderr $report
            fail "$run run: [expr {[llength $found] / ($groups + 1)}] report lines for $name, not one"
        }
        set fields($name) [lrange $found 1 end]
    }

    lassign $fields(clock)  slew_at_clock
    lassign $fields(launch) load launch_slew clock_to_q arrival launch_edge
    lassign $fields(data)   slew_at_d wire_delay data_arrival data_edge
    lassign $fields(setup)  setup_increment
    lassign $fields(slack)  slack

    if {abs($slew_at_clock - $clock_slew) > 1e-6} {
        fail "$run run: clock slew at r1/CLK is $slew_at_clock ns, not $clock_slew ns"
    }
    if {$launch_edge ne $data_edge} {
        fail "$run run: r1/Q and r2/D are on different edges"
    }
    return [dict create clock_slew $slew_at_clock edge [dict get {^ rise v fall} $data_edge] \
                clock_to_q $clock_to_q data_slew $slew_at_d setup [expr {-$setup_increment}] \
                slack $slack]
}

set runs [list ideal [setup_path ideal 0.0]]
quiet [list set_clock_transition $clock_slew_slow [get_clocks clk]]
lappend runs slewed [setup_path slewed $clock_slew_slow]

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
set ideal  [dict get $runs ideal]
set slewed [dict get $runs slewed]
foreach figure {clock_to_q setup slack} {
    set change($figure) [expr {[dict get $slewed $figure] - [dict get $ideal $figure]}]
}

puts "Library $library_name ($library_path), $period ns clock, r1 to r2 setup path"
puts ""
set columns "%-8s  %10s  %6s  %10s  %8s  %8s  %8s"
puts [format $columns Clock "Clock slew" Edge Clock-to-Q "D slew" Setup Slack]
puts [format $columns "" (ns) "" (ns) (ns) (ns) (ns)]
foreach run {ideal slewed} {
    set figures [dict get $runs $run]
    puts [format $columns $run [format %.4f [dict get $figures clock_slew]] \
              [dict get $figures edge] [format %.4f [dict get $figures clock_to_q]] \
              [format %.4f [dict get $figures data_slew]] [format %.4f [dict get $figures setup]] \
              [format %.4f [dict get $figures slack]]]
}
puts [format $columns change "" "" [format %+.4f $change(clock_to_q)] "" \
          [format %+.4f $change(setup)] [format %+.4f $change(slack)]]
puts ""
if {$change(slack) < 0} {
    set direction worse
} elseif {$change(slack) > 0} {
    set direction better
} else {
    set direction unchanged
}
puts [format "Net change in slack: %+.4f ns (%s)" $change(slack) $direction]

# ----------------------------------------------------------------------------
# Direction of the two effects
# ----------------------------------------------------------------------------
set misses {}
if {!($change(clock_to_q) > 0)} {
    lappend misses [format "clock-to-Q did not rise (%.6f ns ideal, %.6f ns at %.1f ns clock slew)" \
                        [dict get $ideal clock_to_q] [dict get $slewed clock_to_q] $clock_slew_slow]
}
if {!($change(setup) < 0)} {
    lappend misses [format "setup did not fall (%.6f ns ideal, %.6f ns at %.1f ns clock slew)" \
                        [dict get $ideal setup] [dict get $slewed setup] $clock_slew_slow]
}
if {[llength $misses]} {
    foreach miss $misses { puts stderr "tradeoff: $miss" }
    exit 1
}
