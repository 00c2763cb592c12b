# ----------------------------------------------------------------------------
# check_unseen.tcl  written setup and hold tables at unseen points
# ----------------------------------------------------------------------------
# sneakpulse flow/check_unseen.tcl -corner tt -kind extracted -cells "dfxtp_4 dfxtp_1" \
#     -liberty build/liberty/extracted/tt ?-results build/results? ?-cell_dir cells?
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow cells.tcl]

# The specification's 3 ps, the worst error allowed at a point the grid never saw
set bound_ps 3

proc fail {message} {
    puts stderr "check_unseen: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------
set options [dict create -corner tt -kind extracted -cells {} -liberty {} \
                 -results [file join $root build results] -cell_dir [file join $root cells]]
if {[llength $argv] % 2} { fail "options come in pairs: $argv" }
foreach {name value} $argv {
    if {![dict exists $options $name]} { fail "unknown option '$name'" }
    dict set options $name $value
}
foreach name {-cells -liberty} {
    if {[dict get $options $name] eq ""} { fail "$name is missing" }
}
set corner  [dict get $options -corner]
set kind    [dict get $options -kind]
set liberty [dict get $options -liberty]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
proc read_text {path} {
    if {![file isfile $path]} { error "$path is missing" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc finite {value} {
    if {![string is double -strict $value]} { return 0 }
    return [expr {$value == $value && abs($value) < 1e300}]
}

# Lines of left_out.txt by key: a cell alone, or cell/pin/timing_type/table
proc read_left_out {path} {
    set listed {}
    set number 0
    foreach line [split [string trimright [read_text $path] "\n"] "\n"] {
        incr number
        if {$line eq "" && $number == 1} { continue }
        if {![regexp {^(\S+)  (.+)$} $line -> key message]} {
            error "$path:$number: '$line' is not 'key  message'"
        }
        if {[dict exists $listed $key]} { error "$path:$number: $key is listed twice" }
        dict set listed $key $message
    }
    return $listed
}

# Unseen points of one result file, checked against the run and the arc
proc read_unseen {path job arc edge} {
    set text [result_text [read_text $path]]
    if {[catch {dict size $text}]} { error "$path: not a well-formed Tcl dict" }
    foreach key {kind corner netlist cell timing_type related pin edge unseen} {
        if {![dict exists $text $key]} { error "$path: key $key is missing" }
    }
    set expected [dict create kind $job corner $::corner netlist $::kind cell [dict get $arc cell] \
                      timing_type [dict get $arc timing_type] related [dict get $arc related] \
                      pin [dict get $arc pin] edge $edge]
    dict for {key value} $expected {
        if {[dict get $text $key] ne $value} {
            error "$path: key $key: '[dict get $text $key]' differs from '$value'"
        }
    }

    set points [dict get $text unseen]
    if {[catch {llength $points}]} { error "$path: key unseen: not a well-formed Tcl list" }
    if {![llength $points]} { error "$path: key unseen: holds no point" }
    set index 0
    foreach point $points {
        set where "$path: key unseen point $index"
        if {[catch {llength $point} size]} { error "$where: not a well-formed Tcl list" }
        if {$size != 3} { error "$where: holds $size values, needs related, constrained and simulated" }
        foreach value $point {
            if {![finite $value]} { error "$where: '$value' is not a number" }
        }
        lassign $point related constrained
        if {$related <= 0 || $constrained <= 0} { error "$where: a transition is not positive" }
        incr index
    }
    return $points
}

proc on_axis {axis value} {
    foreach point $axis {
        if {abs($point - $value) <= 1e-9 * max(abs($point), abs($value))} { return 1 }
    }
    return 0
}

# ----------------------------------------------------------------------------
# One written table at its unseen points
# ----------------------------------------------------------------------------
# Returns {count worst_ns related constrained}, the first point of the largest
# error where two are equal
proc check_table {table points where} {
    set index_1 [dict get $table index_1]
    set index_2 [dict get $table index_2]
    set values  [dict get $table values]
    if {[llength $index_2] < 1} { error "$where: written table has no index_2" }
    set worst {}
    set number 0
    foreach point $points {
        lassign $point related constrained simulated
        if {[on_axis $index_1 $related]} {
            error "$where: unseen point $number: related transition $related is on the written index_1"
        }
        if {[on_axis $index_2 $constrained]} {
            error "$where: unseen point $number: constrained transition $constrained is on the written index_2"
        }
        set looked_up [lookup_table -index_1 $index_1 -index_2 $index_2 -values $values \
                           -at [list $related $constrained]]
        set error [expr {$looked_up - $simulated}]
        if {$worst eq "" || abs($error) > abs([lindex $worst 0])} {
            set worst [list $error $related $constrained]
        }
        incr number
    }
    return [list [llength $points] {*}$worst]
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
set rows {}
set misses 0
if {[catch {
    set left_out [read_left_out [file join $liberty left_out.txt]]
    foreach name [dict get $options -cells] {
        set cell [read_cell_file [dict get $options -cell_dir] $name]
        set library [file join $liberty $name.lib]
        set written [file isfile $library]
        set results [file join [dict get $options -results] $kind $corner $name]

        set constraint_arcs {}
        foreach arc [dict get $cell arcs] {
            if {[dict get $arc kind] in {setup hold}} { lappend constraint_arcs [dict set arc cell $name] }
        }
        if {![llength $constraint_arcs]} { error "$name has no setup or hold arc, so nothing can be checked" }

        foreach arc $constraint_arcs {
            set arc_kind    [dict get $arc kind]
            set pin         [dict get $arc pin]
            set related     [dict get $arc related]
            set timing_type [dict get $arc timing_type]
            foreach edge {rise fall} {
                set job ${arc_kind}_$edge
                set table_name ${edge}_constraint
                set key $name/$pin/$timing_type/$table_name
                set points [read_unseen [file join $results $job.tcl] $job $arc $edge]
                set listed [dict exists $left_out $key]

                # A table left out is a miss of this gate too
                set table {}
                if {$written} {
                    set found [catch {read_liberty_table $library [dict get $cell kit_cell] $pin $related \
                                          $timing_type $table_name} table]
                    if {$found == 0 && $listed} {
                        error "$key is written in $library and also listed as left out"
                    }
                    if {$found != 0 && !$listed} {
                        error "$key: no written table ($table) and left_out.txt does not list it"
                    }
                } elseif {!$listed} {
                    error "$key: $library is missing and left_out.txt does not list the table"
                }
                if {$listed} {
                    set message [dict get $left_out $key]
                    regexp {left out, (.*)$} $message -> message
                    lappend rows [list $name $arc_kind $edge [llength $points] - - MISS "left out: $message"]
                    incr misses
                    continue
                }

                lassign [check_table $table $points "$library $key"] count error at_related at_constrained
                set error_ps [expr {$error * 1e3}]
                set verdict [expr {abs($error_ps) > $bound_ps ? "MISS" : "PASS"}]
                if {$verdict eq "MISS"} { incr misses }
                lappend rows [list $name $arc_kind $edge $count [format %+.3f $error_ps] \
                                  "$at_related, $at_constrained" $verdict ""]
            }
        }
    }
} message]} {
    fail $message
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
set format "%-10s %-10s %-5s %6s %10s  %-14s %-7s %s"
puts [string trimright [format $format cell constraint edge points "worst (ps)" "at (ns)" verdict ""]]
foreach row $rows { puts [string trimright [format $format {*}$row]] }
if {$misses} {
    puts "check_unseen: $misses of [llength $rows] tables miss the ${bound_ps} ps bound at unseen points"
    exit 1
}
puts "check_unseen: every one of [llength $rows] tables within ${bound_ps} ps at its unseen points"
