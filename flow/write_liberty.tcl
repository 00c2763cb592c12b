# ----------------------------------------------------------------------------
# write_liberty.tcl  Liberty files of one corner from the results
# ----------------------------------------------------------------------------
# sneakpulse flow/write_liberty.tcl -corner tt -kind extracted -cells "dfxtp_4 dfxtp_1" \
#     -out build/liberty/extracted/tt ?-results build/results? ?-cell_dir cells?
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow corners.tcl]
source [file join $root flow cells.tcl]

# Messages of the write_liberty command carry its name already
proc fail {message} {
    if {![string match "write_liberty: *" $message]} { set message "write_liberty: $message" }
    puts stderr $message
    exit 1
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------
set options [dict create -corner tt -kind extracted -cells {} -out {} \
                 -results [file join $root build results] -cell_dir [file join $root cells]]
if {[llength $argv] % 2} { fail "options come in pairs: $argv" }
foreach {name value} $argv {
    if {![dict exists $options $name]} { fail "unknown option '$name'" }
    dict set options $name $value
}
foreach name {-cells -out} {
    if {[dict get $options $name] eq ""} { fail "$name is missing" }
}
set corner   [dict get $options -corner]
set kind     [dict get $options -kind]
set out      [dict get $options -out]
if {[catch {corner_info $corner} info]} { fail $info }
set lef      [file join [dict get $info kit_lef_dir] sky130_fd_sc_hd.lef]

# ----------------------------------------------------------------------------
# Inputs of one cell
# ----------------------------------------------------------------------------
# Result files that each kind of arc needs; pin capacitances are always needed
set arc_jobs {
    clock_to_q      {clock_to_q}
    setup           {setup_rise setup_fall}
    hold            {hold_rise hold_fall}
    min_pulse_width {min_pulse_width}
}

proc read_results {folder cell} {
    set needed [list pin_capacitance]
    foreach arc [dict get $cell arcs] {
        set arc_kind [dict get $arc kind]
        if {![dict exists $::arc_jobs $arc_kind]} { error "arc kind '$arc_kind' has no result file" }
        foreach job [dict get $::arc_jobs $arc_kind] {
            if {$job ni $needed} { lappend needed $job }
        }
    }
    foreach result_kind $needed {
        set path [file join $folder $result_kind.tcl]
        if {![file exists $path]} { error "result file $path is missing" }
    }

    set results {}
    foreach path [lsort [glob -nocomplain -directory $folder *.tcl]] {
        set channel [open $path]
        set text [read $channel]
        close $channel

        # Named from the project root, so that the writer's remake command
        # can be run there as it stands
        if {[string first $::root/ $path] == 0} {
            set path [string range $path [string length $::root/] end]
        }
        set text [result_text $text]
        if {[catch {dict size $text}]} { error "$path: not a well-formed Tcl dict" }
        dict set text file $path
        lappend results $text
    }
    return $results
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
# Each file is written under a temporary name first. Only when every cell is
# done are the files moved into place, so that a run that fails part way
# leaves the earlier library exactly as it was.
set written {}
set left_out {}
set pending_rows {}
set tables_left_out {}
set failure [catch {
    file mkdir $out
    foreach name [dict get $options -cells] {
        set cell [read_cell_file [dict get $options -cell_dir] $name]
        dict set cell file [file normalize [file join [dict get $options -cell_dir] $name.tcl]]
        set results [read_results [file join [dict get $options -results] $kind $corner $name] $cell]
        set target [file join $out $name.lib]
        set temporary $target.[pid].tmp
        set tables {}
        try {
            set library [write_liberty -kit_lib [dict get $info kit_lib] -lef $lef -cell $cell \
                             -results $results -conditions [dict get $info conditions] -out $temporary \
                             -left_out tables]
            lappend written [list $temporary $target $library]
        } trap {SNEAKPULSE LEFT_OUT} {message details} {
            puts stderr $message
            lappend left_out [list $name $message]
            lappend pending_rows [lindex [dict get $details -errorcode] 3]
        }
        lappend tables_left_out {*}$tables
    }
} message]
if {$failure} {
    foreach entry $written { file delete [lindex $entry 0] }
    fail $message
}

# ----------------------------------------------------------------------------
# Files in place
# ----------------------------------------------------------------------------
foreach entry $written {
    lassign $entry temporary target library
    file rename -force $temporary $target
    puts "wrote $target ($library)"
}

# A cell left out is no part of the library, so an older file of it goes
foreach entry $left_out { file delete [file join $out [lindex $entry 0].lib] }

# A cell left out stands on a line of its own under its name. Each arc or
# table left out stands under its key, cell/pin/timing_type for a clock-to-Q
# arc and cell/pin/timing_type/table for a constraint, whether or not its
# cell was written.
set list_file [file join $out left_out.txt]
set channel [open $list_file.[pid].tmp w]
foreach entry $left_out { puts $channel [join $entry "  "] }
foreach entry $tables_left_out { puts $channel [join $entry "  "] }
close $channel
file rename -force $list_file.[pid].tmp $list_file

# Rows that signoff/pending needs for the cells left out. The build does not
# edit the committed list, so the rows are written here and printed last.
set pending_file [file join $out pending.txt]
set channel [open $pending_file.[pid].tmp w]
foreach row $pending_rows { puts $channel $row }
close $channel
file rename -force $pending_file.[pid].tmp $pending_file
if {[llength $left_out]} {
    puts "left out at $corner: [join [lmap entry $left_out {lindex $entry 0}] {, }]\
          (listed in $list_file)"
}
if {[llength $tables_left_out]} {
    puts "tables left out at $corner: [join [lmap entry $tables_left_out {lindex $entry 0}] {, }]\
          (listed in $list_file)"
}
if {[llength $pending_rows]} {
    puts "signoff/pending needs these rows (listed in $pending_file):"
    foreach row $pending_rows { puts $row }
}
