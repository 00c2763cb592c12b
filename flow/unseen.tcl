# ----------------------------------------------------------------------------
# unseen.tcl  tables that the unseen-point gate holds
# ----------------------------------------------------------------------------
# Needs read_cell_file of flow/cells.tcl

proc unseen_read_text {path} {
    if {![file isfile $path]} { error "$path is missing" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Lines of left_out.txt by key: a cell alone, or cell/pin/timing_type/table
proc unseen_read_left_out {path} {
    set listed {}
    set number 0
    foreach line [split [string trimright [unseen_read_text $path] "\n"] "\n"] {
        incr number
        if {$line eq "" && $number == 1} { continue }
        if {![regexp {^(\S+)  (.+)$} $line -> key message]} {
            error "$path:$number: '$line' is not 'key  message'"
        }
        if {[dict exists $listed $key]} { error "$path:$number: $key is listed twice" }
        regexp {left out, (.*)$} $message -> message
        dict set listed $key $message
    }
    return $listed
}

# Tables left out of one written file, by key, from the writer's banner lines
# "Left out: CELL CONDITIONS: arc RELATED to PIN TIMING_TYPE TABLE left out, WHY"
proc unseen_banner_left_out {path} {
    set listed {}
    foreach line [split [unseen_read_text $path] "\n"] {
        if {[regexp {^\s*library\s*\(} $line]} { break }
        if {[regexp {^\s*Left out: (\S+) \S+: arc \S+ to (\S+) (\S+) (\S+) left out, (.*)$} $line \
                 -> cell pin timing_type table message]} {
            dict set listed $cell/$pin/$timing_type/$table $message
        }
    }
    return $listed
}

# One entry a setup, hold or pulse-width table of every cell: cell kind edge
# job key library kit_cell pin related timing_type table state message. kind
# is setup, hold or min_pulse_width, and edge names the table (rise for
# rise_constraint, the high pulse of a pulse width). state is written or
# left_out. A table that is neither written nor listed as left out, a file
# that is missing and not listed, or a garbled table stops with the file named.
# jobs narrows the tables to jobs such as hold_fall or min_pulse_width_rise.
proc unseen_tables {liberty cells cell_dir jobs} {
    if {![llength $cells]} {
        error "no cells to check: $liberty holds no Liberty file\
               (make lib writes liberty/CORNER, make liberty writes build/liberty/KIND/CORNER)"
    }
    set list_file [file join $liberty left_out.txt]
    set left_out {}
    if {[file exists $list_file]} { set left_out [unseen_read_left_out $list_file] }

    set tables {}
    foreach name $cells {
        set cell [read_cell_file $cell_dir $name]
        set library [file join $liberty $name.lib]
        set written [file isfile $library]
        set banner {}
        if {$written} { set banner [unseen_banner_left_out $library] }
        if {!$written && ![dict exists $left_out $name]} {
            error "$library is missing and no left_out.txt in $liberty lists $name\
                   (make lib writes liberty/CORNER, make liberty writes build/liberty/KIND/CORNER)"
        }

        set found 0
        foreach arc [dict get $cell arcs] {
            set kind [dict get $arc kind]
            if {$kind ni {setup hold min_pulse_width}} { continue }
            set found 1
            foreach edge {rise fall} {
                set job ${kind}_$edge
                if {[llength $jobs] && $job ni $jobs} { continue }
                set entry [dict create cell $name kind $kind edge $edge job $job library $library \
                               kit_cell [dict get $cell kit_cell] pin [dict get $arc pin] \
                               related [dict get $arc related] timing_type [dict get $arc timing_type] \
                               table ${edge}_constraint state written message {}]
                set key $name/[dict get $arc pin]/[dict get $arc timing_type]/${edge}_constraint
                dict set entry key $key

                # A left-out table, cell or file is a miss of the gate
                set why {}
                foreach listing [list $left_out $banner] {
                    if {$why eq "" && [dict exists $listing $key]} { set why [dict get $listing $key] }
                }
                if {!$written && $why eq ""} {
                    set why [dict get $left_out $name]
                    regexp {because every arc is left out: (.*)$} $why -> why
                }
                if {$written} {
                    set status [catch {read_liberty_table $library [dict get $cell kit_cell] \
                                           [dict get $arc pin] [dict get $arc related] \
                                           [dict get $arc timing_type] ${edge}_constraint} table]
                    if {$status == 0 && $why ne ""} {
                        error "$key is written in $library and also listed as left out"
                    }
                    if {$status != 0 && $why eq ""} {
                        if {![string match "*no timing group for*" $table] &&
                            ![string match "*no ${edge}_constraint table for*" $table]} {
                            error $table
                        }
                        error "$key: no written table ($table) and neither left_out.txt nor the\
                               file's banner lists it as left out"
                    }
                    if {$status == 0} {
                        foreach part {index_1 index_2 values} { dict set entry $part [dict get $table $part] }
                    }
                }
                if {$why ne ""} {
                    dict set entry state left_out
                    dict set entry message $why
                }
                lappend tables $entry
            }
        }
        if {!$found} { error "$name has no setup, hold or min_pulse_width arc, so nothing can be checked" }
    }
    if {![llength $tables]} { error "no table of [join $cells {, }] is one of the jobs $jobs" }
    return $tables
}

# Result file of one table's job
proc unseen_result_path {results entry} {
    return [file join $results [dict get $entry cell] unseen_[dict get $entry job].tcl]
}
