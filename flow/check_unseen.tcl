# ----------------------------------------------------------------------------
# check_unseen.tcl  report of the unseen-point gate
# ----------------------------------------------------------------------------
# sneakpulse flow/check_unseen.tcl -corner tt -kind extracted -cells "dfxtp_4 dfxtp_1"
#     -liberty liberty/tt -results build/unseen/extracted-tt/liberty_tt
#     [-jobs "hold_fall min_pulse_width_rise ..."] [-cell_dir cells]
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
# Points {related constrained lookup simulated error_ps verdict} of a setup or
# hold table, or {slew lookup simulated error_ps verdict} of a pulse width,
# each checked against the table as it is written now, at the unseen points
# of its grid, so that a result of an older table is refused
proc read_result {path entry} {
    if {![file isfile $path]} { error "$path is missing (make unseen writes it)" }
    set text [result_text [unseen_read_text $path]]
    if {[catch {dict size $text}]} { error "$path: not a well-formed Tcl dict" }
    set pulse [expr {[dict get $entry kind] eq "min_pulse_width"}]
    set keys {kind corner netlist cell timing_type related pin edge liberty table bound_ps point_set points}
    if {$pulse} { lappend keys bound_pct ideal_ramp_ps }
    foreach key $keys {
        if {![dict exists $text $key]} { error "$path: key $key is missing" }
    }
    set expected [dict create kind unseen_[dict get $entry job] corner $::corner netlist $::kind \
                      cell [dict get $entry cell] timing_type [dict get $entry timing_type] \
                      related [dict get $entry related] pin [dict get $entry pin] \
                      edge [dict get $entry edge] table [dict get $entry table] point_set grid]
    if {$pulse} {
        dict set expected bound_pct 5
        dict set expected bound_ps 2
        dict set expected ideal_ramp_ps 1
    } else {
        dict set expected bound_ps 3
    }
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
    if {$pulse} {
        set grid [pulse_unseen_points [dict get $entry index_1]]
        set size 5
        set names "slew, lookup, simulated, error and verdict"
    } else {
        set grid [unseen_points [dict get $entry index_1] [dict get $entry index_2]]
        set size 6
        set names "related, constrained, lookup, simulated, error and verdict"
    }
    if {[llength $points] != [llength $grid]} {
        error "$path: key points: holds [llength $points] points, the grid of $library has [llength $grid]"
    }
    set index 0
    foreach point $points want $grid {
        set where "$path: key points, point $index"
        if {[catch {llength $point} count]} { error "$where: not a well-formed Tcl list" }
        if {$count != $size} { error "$where: holds $count values, needs $names" }
        set at [lrange $point 0 end-4]
        lassign [lrange $point end-3 end] looked_up simulated error_ps verdict
        foreach value [lrange $point 0 end-1] {
            if {![finite $value]} { error "$where: '$value' is not a number" }
        }
        if {$verdict ni {PASS MISS}} { error "$where: verdict '$verdict' is not PASS or MISS" }
        set same 1
        foreach value $at wanted $want {
            if {![same_number $value $wanted]} { set same 0 }
        }
        if {!$same} {
            error "$where: ([join $at {, }]) is not the unseen point ([join $want {, }]) of the grid in $library"
        }
        set table_at [list -index_1 [dict get $entry index_1] -values [dict get $entry values] -at $at]
        if {!$pulse} { lappend table_at -index_2 [dict get $entry index_2] }
        set now [lookup_table {*}$table_at]
        if {abs($now - $looked_up) > 1e-6 * max(abs($now), 1e-3)} {
            error "$where: the table's value $looked_up ns differs from $now ns in $library,\
                   so the result is of another table"
        }
        if {abs(($looked_up - $simulated) * 1e3 - $error_ps) > 1e-3} {
            error "$where: error $error_ps ps is not the lookup less the simulated value"
        }

        # A pulse width's verdict follows from its error and the bounds
        # checked above, except within the rounding of the written figures
        if {$pulse} {
            set bound_ps [expr {max([dict get $text bound_pct] / 100.0 * abs($simulated) * 1e3,
                                    double([dict get $text bound_ps]))}]
            set margin [expr {abs(abs($error_ps) - $bound_ps)}]
            set rule [expr {abs($error_ps) <= $bound_ps ? "PASS" : "MISS"}]
            if {$rule ne $verdict && $margin > 1e-3} {
                error "$where: verdict $verdict differs from $rule, which the error of $error_ps ps gives\
                       against its bound of [format %.3f $bound_ps] ps"
            }
        }
        incr index
    }
    return $points
}

# {count worst_ps at verdict}: the largest error, the first point where two
# are equal, and MISS when any point misses. at is the related and
# constrained slews, or the slew of a pulse width.
proc worst_of {points} {
    set worst {}
    set verdict PASS
    foreach point $points {
        set at [join [lrange $point 0 end-4] {, }]
        lassign [lrange $point end-1 end] error_ps point_verdict
        if {$point_verdict eq "MISS"} { set verdict MISS }
        if {$worst eq "" || abs($error_ps) > abs([lindex $worst 0])} {
            set worst [list $error_ps $at]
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
        lassign [worst_of $points] count error_ps at verdict
        if {$verdict eq "MISS"} { incr misses }
        lappend rows [list $cell $arc_kind $edge $count [format %+.3f $error_ps] $at $verdict ""]
    }
} message]} {
    fail $message
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
# Bounds: 3 ps for setup and hold, 5% or 2 ps for a pulse width. A pulse
# width at 0 ns is the ideal clock.
set format "%-10s %-15s %-5s %6s %10s  %-14s %-7s %s"
puts [string trimright [format $format cell constraint edge points "worst (ps)" "at (ns)" verdict ""]]
foreach row $rows { puts [string trimright [format $format {*}$row]] }
set bounds "3 ps for setup and hold, 5% or 2 ps for pulse widths"
if {$misses} {
    puts "check_unseen: $misses of [llength $rows] tables of $liberty miss their bound at unseen points ($bounds)"
    exit 1
}
puts "check_unseen: every one of [llength $rows] tables of $liberty within its bound at its unseen points ($bounds)"
