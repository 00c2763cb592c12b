# ----------------------------------------------------------------------------
# cells.tcl  reads one cell definition file
# ----------------------------------------------------------------------------
set cells_root [file dirname [file dirname [file normalize [info script]]]]

# Path relative to the project root where it lies below, as the user and the
# make files, which run there, name it
proc relative {path} {
    set path [file normalize $path]
    set prefix $::cells_root/
    if {[string first $prefix $path] == 0} { return [string range $path [string length $prefix] end] }
    return $path
}

# Dict of NAME.tcl in a cell folder, read as data and checked whole by the
# reader that the writer uses. Every fault is an error that starts with the
# file and, where the fault sits on one line, that line.
proc read_cell_file {folder name} {
    set path [file normalize [file join $folder $name.tcl]]
    set shown [relative $path]
    if {![file isfile $path]} { error "no cell definition $shown" }

    set cell [read_cell_definition $path $shown]
    if {[dict get $cell name] ne $name} { error "$shown defines [dict get $cell name], not $name" }
    return $cell
}

# Jobs of a cell, from the kinds of its arcs
proc cell_jobs {cell} {
    set jobs {}
    foreach arc [dict get $cell arcs] {
        switch -- [dict get $arc kind] {
            clock_to_q      { lappend jobs clock_to_q }
            setup           { lappend jobs setup_rise setup_fall }
            hold            { lappend jobs hold_rise hold_fall }
            min_pulse_width { lappend jobs min_pulse_width }
            default         { error "arc kind '[dict get $arc kind]' has no job" }
        }
    }
    return [concat $jobs pin_capacitance]
}

# Deck template of a job
proc job_deck {job} {
    switch -- $job {
        setup_rise - setup_fall - hold_rise - hold_fall - min_pulse_width -
        unseen_setup_rise - unseen_setup_fall - unseen_hold_rise - unseen_hold_fall -
        unseen_min_pulse_width_rise - unseen_min_pulse_width_fall {
            return decks/constraint.sp
        }
        default { return decks/$job.sp }
    }
}

# Dict text of a result file: its banner line is a comment, not a dict entry
proc result_text {text} {
    return [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
}
