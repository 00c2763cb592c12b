# ----------------------------------------------------------------------------
# kit_histograms.tcl  error against the kit's tables, per arc class
# ----------------------------------------------------------------------------
# tclsh flow/kit_histograms.tcl build/signoff/sneakpulse/models/reference.tt.csv

package require csv

set bin_width 2.5
set bin_limit 20.0

proc fail {message} {
    puts stderr "kit_histograms: $message"
    exit 1
}

proc median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} { return [lindex $sorted $middle] }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Bin of a signed error in percent; the end bins hold everything beyond
proc bin_of {error} {
    set limit $::bin_limit
    if {$error < -$limit} { return [expr {-$limit - $::bin_width}] }
    if {$error >= $limit} { return $limit }
    return [expr {floor($error / $::bin_width) * $::bin_width + 0.0}]
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
if {[llength $argv] != 1} { fail "usage: tclsh flow/kit_histograms.tcl REFERENCE_CSV" }
set path [lindex $argv 0]
if {![file readable $path]} { fail "no file $path" }

set channel [open $path r]
set lines [split [string trimright [read $channel] \n] \n]
close $channel

set header [csv::split [lindex $lines 0]]
set wanted {cell arc timing_type table index own_ps kit_ps}
foreach column $wanted {
    set position [lsearch -exact $header $column]
    if {$position < 0} { fail "$path: no column '$column'" }
    set column_of($column) $position
}

set classes {}
set line_number 1
foreach line [lrange $lines 1 end] {
    incr line_number
    set fields [csv::split $line]
    if {[llength $fields] != [llength $header]} {
        fail "$path:$line_number: [llength $fields] fields, expected [llength $header]"
    }
    set own [lindex $fields $column_of(own_ps)]
    set kit [lindex $fields $column_of(kit_ps)]
    if {![string is double -strict $own] || ![string is double -strict $kit]} {
        fail "$path:$line_number: own_ps '$own' or kit_ps '$kit' is not a number"
    }
    if {$kit == 0} { fail "$path:$line_number: kit_ps is zero" }
    set class "[lindex $fields $column_of(timing_type)] [lindex $fields $column_of(table)]"
    dict lappend classes $class [expr {100.0 * ($own - $kit) / $kit}]
}
if {![dict size $classes]} { fail "$path: no entries" }

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
puts "Error of the written tables against the kit's, in percent of the kit value ($path)"
foreach class [lsort [dict keys $classes]] {
    set errors [dict get $classes $class]
    set magnitudes [lmap error $errors {expr {abs($error)}}]
    puts ""
    puts [format "%s: %d entries, median |error| %.2f%%, least %+.2f%%, greatest %+.2f%%" \
              $class [llength $errors] [median $magnitudes] \
              [tcl::mathfunc::min {*}$errors] [tcl::mathfunc::max {*}$errors]]

    set counts {}
    foreach error $errors { dict incr counts [bin_of $error] }
    for {set low [expr {-$bin_limit - $bin_width}]} {$low <= $bin_limit} \
        {set low [expr {$low + $bin_width}]} {
        set count [expr {[dict exists $counts $low] ? [dict get $counts $low] : 0}]
        if {$low < -$bin_limit} {
            set label [format "      < %+6.1f" -$bin_limit]
        } elseif {$low >= $bin_limit} {
            set label [format "     >= %+6.1f" $bin_limit]
        } else {
            set label [format "%+6.1f .. %+6.1f" $low [expr {$low + $bin_width}]]
        }
        puts [format "  %s %4d %s" $label $count [string repeat # $count]]
    }
}
