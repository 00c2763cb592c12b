# ----------------------------------------------------------------------------
# cell.tcl  Magic extraction of one kit cell, C only
# ----------------------------------------------------------------------------
# Run by cell.sh inside Magic from the cell's scratch folder, with
# EXTRACT_CELL (full cell name), EXTRACT_LAYOUT (the kit's .mag) and
# EXTRACT_OUT (netlist path) in the environment.

proc fail {message} {
    puts stderr "cell.tcl: $::env(EXTRACT_CELL): $message"
    exit 1
}

if {[catch {
    set cell   $::env(EXTRACT_CELL)
    set layout $::env(EXTRACT_LAYOUT)
    set out    $::env(EXTRACT_OUT)

    # Local copy of the layout
    # Magic writes the .ext beside the cell it loaded, so the cell is loaded
    # from a copy in the scratch folder to keep the kit untouched.
    if {![file readable $layout]} {
        fail "no layout $layout"
    }
    file copy -force $layout [file tail $layout]
    load [file rootname [file tail $layout]]
    if {[cellname list self] ne $cell} {
        fail "loaded [cellname list self] instead"
    }
    select top cell

    # Extraction, capacitance only
    extract no resistance
    extract all
    if {![file exists $cell.ext]} {
        fail "Magic wrote no $cell.ext"
    }

    # Netlist
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $out
    if {![file exists $out]} {
        fail "ext2spice wrote no $out"
    }

    # Capacitor order
    # ext2spice lists capacitors in hash order, which moves from run to run
    # with address-space randomisation, so they are sorted by node pair and
    # renumbered to keep the netlist repeatable.
    set channel [open $out r]
    set lines [split [read -nonewline $channel] \n]
    close $channel
    set capacitors {}
    set kept {}
    foreach line $lines {
        if {[string match {C*} $line]} {
            lappend capacitors [lrange [regexp -inline -all {\S+} $line] 1 end]
        } else {
            lappend kept $line
        }
    }
    set channel [open $out w]
    foreach line $kept {
        if {[string match {.ends*} $line]} {
            set index 0
            foreach capacitor [lsort $capacitors] {
                puts $channel "C$index [join $capacitor { }]"
                incr index
            }
        }
        puts $channel $line
    }
    close $channel
} message]} {
    fail $message
}

quit -noprompt
