# ----------------------------------------------------------------------------
# write_dfxbp.tcl  writes the dfxbp_1 case through write_liberty
# ----------------------------------------------------------------------------
# sneakpulse write_dfxbp.tcl KIT_LIB OUT ?OPTION VALUE ...?
set here [file dirname [file normalize [info script]]]
source [file join $here dfxbp_1 dfxbp_1.tcl]

set results {}
foreach name {clock_to_q_Q clock_to_q_Q_N pin_capacitance} {
    set path [file join $here dfxbp_1 $name.tcl]
    set channel [open $path]
    set text [read $channel]
    close $channel
    dict set text file $path
    lappend results $text
}

set options [list -kit_lib [lindex $argv 0] -cell $cell -results $results \
                 -conditions ff_100C_1v95 -out [lindex $argv 1]]
if {[catch {write_liberty {*}$options {*}[lrange $argv 2 end]} message details]} {
    puts stderr $message
    set code [dict get $details -errorcode]
    if {[lrange $code 0 1] eq {SNEAKPULSE LEFT_OUT}} { puts stderr "row: [lindex $code 3]" }
    exit 1
}
puts "wrote $message"
