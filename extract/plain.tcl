# ----------------------------------------------------------------------------
# plain.tcl  copies one cell out of the kit's SPICE
# ----------------------------------------------------------------------------

proc fail {message} {
    puts stderr "plain.tcl: $message"
    exit 1
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh extract/plain.tcl CELL OUT (CELL as dfxtp_4)"
    exit 2
}
lassign $argv cell out
set kit_cell sky130_fd_sc_hd__$cell

source [file join [file dirname [file normalize [info script]]] .. flow corners.tcl]
if {[catch {kit_root} kit]} { fail $kit }
set kit_spice $kit/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# Kit netlist
if {[catch {open $kit_spice r} channel]} {
    fail "$kit_cell: cannot read $kit_spice: $channel"
}
set lines [split [read $channel] \n]
close $channel

# Subckt, continuation lines included
set body {}
set found 0
set inside 0
foreach line $lines {
    set words [regexp -inline -all {\S+} $line]
    set keyword [string tolower [lindex $words 0]]
    if {!$inside} {
        if {$keyword eq ".subckt" && [lindex $words 1] eq $kit_cell} {
            if {$found} {
                fail "$kit_cell: more than one subckt in $kit_spice"
            }
            set found 1
            set inside 1
            lappend body $line
        }
        continue
    }
    lappend body $line
    if {$keyword eq ".ends"} {
        set inside 0
    } elseif {$keyword eq ".subckt"} {
        fail "$kit_cell: no .ends before the next subckt in $kit_spice"
    }
}
if {!$found} {
    fail "$kit_cell: not in $kit_spice"
}
if {$inside} {
    fail "$kit_cell: no .ends in $kit_spice"
}

# Output
file mkdir [file dirname $out]
set temporary $out.[pid].tmp
set channel [open $temporary w]
puts $channel "* $kit_cell, the kit's own netlist"
puts $channel [join $body \n]
close $channel
file rename -force $temporary $out
puts "copied $kit_cell: [expr {[llength $body] - 2}] lines, $out"
