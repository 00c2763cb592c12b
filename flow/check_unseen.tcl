# ----------------------------------------------------------------------------
# check_unseen.tcl  report of the unseen-point gate
# ----------------------------------------------------------------------------
# sneakpulse flow/check_unseen.tcl -corner tt -kind extracted -cells "dfxtp_4 dfxtp_1"
#     -liberty liberty/tt -results build/unseen/extracted-tt/liberty_tt
#     [-jobs "hold_fall ..."] [-cell_dir cells]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow cells.tcl]
source [file join $root flow unseen.tcl]

proc fail {message} {
    puts stderr "check_unseen: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------
set options [dict create -corner tt -kind extracted -cells {} -liberty {} -results {} -jobs {} \
                 -cell_dir [file join $root cells]]
if {[llength $argv] % 2} { fail "options come in pairs: $argv" }
foreach {name value} $argv {
    if {![dict exists $options $name]} { fail "unknown option '$name'" }
    dict set options $name $value
}
foreach name {-cells -liberty -results} {
    if {[dict get $options $name] eq ""} { fail "$name is missing" }
}
set corner  [dict get $options -corner]
set kind    [dict get $options -kind]
set liberty [dict get $options -liberty]
set results [dict get $options -results]

proc finite {value} {
    if {![string is double -strict $value]} { return 0 }
    return [expr {$value == $value && abs($value) < 1e300}]
}

proc same_number {a b} {
    return [expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b), 1e-12)}]
}

# ----------------------------------------------------------------------------
# One job's result
# ----------------------------------------------------------------------------
# Points {related constrained lookup simulated error_ps verdict}, each checked
# against the table as it is written now, at the unseen points of its grid, so
# that a result of an older table is refused
proc read_result {path entry} {
    if {![file isfile $path]} { error "$path is missing (make unseen writes it)" }
    set text [result_text [unseen_read_text $path]]
    if {[catch {dict size $text}]} { error "$path: not a well-formed Tcl dict" }
    foreach key {kind corner netlist cell timing_type related pin edge liberty table bound_ps point_set
                 points} {
        if {![dict exists $text $key]} { error "$path: key $key is missing" }
    }
    set expected [dict create kind unseen_[dict get $entry job] corner $::corner netlist $::kind \
                      cell [dict get $entry cell] timing_type [dict get $entry timing_type] \
                      related [dict get $entry related] pin [dict get $entry pin] \
                      edge [dict get $entry edge] table [dict get $entry table] point_set grid \
                      bound_ps 3]
    dict for {key value} $expected {
        if {[dict get $text $key] ne $value} {
            error "$path: key $key: '[dict get $text $key]' differs from '$value'"
        }
    }
    set library [dict get $entry library]
    if {[file normalize [dict get $text liberty]] ne [file normalize $library]} {
        error "$path: key liberty: '[dict get $text liberty]' is not $library"
    }

    set points [dict get $text points]
    if {[catch {llength $points}]} { error "$path: key points: not a well-formed Tcl list" }
    set grid [unseen_points [dict get $entry index_1] [dict get $entry index_2]]
    if {[llength $points] != [llength $grid]} {
        error "$path: key points: holds [llength $points] points, the grid of $library has [llength $grid]"
    }
    set index 0
    foreach point $points want $grid {
        set where "$path: key points, point $index"
        if {[catch {llength $point} size]} { error "$where: not a well-formed Tcl list" }
        if {$size != 6} {
            error "$where: holds $size values, needs related, constrained, lookup, simulated, error and verdict"
        }
        lassign $point related constrained looked_up simulated error_ps verdict
        foreach value [lrange $point 0 4] {
            if {![finite $value]} { error "$where: '$value' is not a number" }
        }
        if {$verdict ni {PASS MISS}} { error "$where: verdict '$verdict' is not PASS or MISS" }
        if {![same_number $related [lindex $want 0]] || ![same_number $constrained [lindex $want 1]]} {
            error "$where: ($related, $constrained) is not the unseen point ([join $want {, }]) of the grid in $library"
        }
        set now [lookup_table -index_1 [dict get $entry index_1] -index_2 [dict get $entry index_2] \
                     -values [dict get $entry values] -at [list $related $constrained]]
        if {abs($now - $looked_up) > 1e-6 * max(abs($now), 1e-3)} {
            error "$where: the table's value $looked_up ns differs from $now ns in $library,\
                   so the result is of another table"
        }
        if {abs(($looked_up - $simulated) * 1e3 - $error_ps) > 1e-3} {
            error "$where: error $error_ps ps is not the lookup less the simulated value"
        }
        incr index
    }
    return $points
}

# {count worst_ps related constrained verdict}: the largest error, the first
# point where two are equal, and MISS when any point misses
proc worst_of {points} {
    set worst {}
    set verdict PASS
    foreach point $points {
        lassign $point related constrained - - error_ps point_verdict
        if {$point_verdict eq "MISS"} { set verdict MISS }
        if {$worst eq "" || abs($error_ps) > abs([lindex $worst 0])} {
            set worst [list $error_ps $related $constrained]
        }
    }
    return [list [llength $points] {*}$worst $verdict]
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
set rows {}
set misses 0
if {[catch {
    set tables [unseen_tables $liberty [dict get $options -cells] [dict get $options -cell_dir] \
                    [dict get $options -jobs]]
    foreach entry $tables {
        set cell [dict get $entry cell]
        set arc_kind [dict get $entry kind]
        set edge [dict get $entry edge]
        if {[dict get $entry state] eq "left_out"} {
            lappend rows [list $cell $arc_kind $edge 0 - - MISS "left out: [dict get $entry message]"]
            incr misses
            continue
        }
        set points [read_result [unseen_result_path $results $entry] $entry]
        lassign [worst_of $points] count error_ps at_related at_constrained verdict
        if {$verdict eq "MISS"} { incr misses }
        lappend rows [list $cell $arc_kind $edge $count [format %+.3f $error_ps] \
                          "$at_related, $at_constrained" $verdict ""]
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
    puts "check_unseen: $misses of [llength $rows] tables of $liberty miss the 3 ps bound at unseen points"
    exit 1
}
puts "check_unseen: every one of [llength $rows] tables of $liberty within 3 ps at its unseen points"
