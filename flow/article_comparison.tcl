# ----------------------------------------------------------------------------
# article_comparison.tcl  dfxtp_1 setup beside the article's figures
# ----------------------------------------------------------------------------
# sneakpulse flow/article_comparison.tcl -lib liberty/tt/dfxtp_1.lib -commit abc1234 \
#     -out doc/article_comparison.rst ?-kit_lib FILE?
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow corners.tcl]

# Setup of dfxtp_1 at 0.01 ns CLK and D slews (ns), from the sequential-timing
# article, section Quick Check
set slew 0.01
set article {rise 0.0508 fall 0.1033}

proc fail {message} {
    puts stderr "article_comparison: $message"
    exit 1
}

proc shown {path} {
    set path [file normalize $path]
    set prefix $::root/
    if {[string first $prefix $path] == 0} { return [string range $path [string length $prefix] end] }
    return $path
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------
set options [dict create -lib {} -commit {} -out {} -kit_lib {}]
if {[llength $argv] % 2} { fail "options come in pairs: $argv" }
foreach {name value} $argv {
    if {![dict exists $options $name]} { fail "unknown option '$name'" }
    dict set options $name $value
}
foreach name {-lib -commit -out} {
    if {[dict get $options $name] eq ""} { fail "$name is missing" }
}
set lib     [dict get $options -lib]
set kit_lib [dict get $options -kit_lib]
if {$kit_lib eq ""} {
    if {[catch {corner_info tt} info]} { fail $info }
    set kit_lib [dict get $info kit_lib]
}
set cell sky130_fd_sc_hd__dfxtp_1

# ----------------------------------------------------------------------------
# Lookups
# ----------------------------------------------------------------------------
# Our files carry no default_max_transition, so read_kit_header cannot serve here
proc time_unit {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set units [regexp -all -inline {\mtime_unit\s*:\s*"?([^";\s]*)"?\s*;} $text]
    if {[llength $units] != 2} { error "$file: [expr {[llength $units] / 2}] time_unit attributes, expected 1" }
    return [lindex $units 1]
}

proc setup_at {file edge} {
    set table [read_liberty_table $file $::cell D CLK setup_rising ${edge}_constraint]
    return [lookup_table -index_1 [dict get $table index_1] -index_2 [dict get $table index_2] \
                -values [dict get $table values] -at [list $::slew $::slew]]
}

set rows {}
if {[catch {
    foreach {what file} [list our $lib kit $kit_lib] {
        if {![file isfile $file]} { error "$what Liberty file $file is missing" }
        set unit [time_unit $file]
        if {$unit ne "1ns"} { error "$file: time_unit is '$unit', not 1ns" }
    }
    foreach {edge label} {rise rising fall falling} {
        set quoted [dict get $article $edge]
        set kit    [setup_at $kit_lib $edge]
        set ours   [setup_at $lib $edge]
        lappend rows [list $label $quoted $kit $ours \
                          [format %+.2f [expr {1000.0 * ($ours - $quoted)}]] \
                          [format %+.1f [expr {100.0 * ($ours - $quoted) / $quoted}]] \
                          [format %+.2f [expr {1000.0 * ($ours - $kit)}]] \
                          [format %+.2f [expr {1000.0 * ($kit - $quoted)}]]]
    }
} message]} {
    fail $message
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
set out [dict get $options -out]
set commit [dict get $options -commit]
set ours_name [shown $lib]
set kit_name [file tail $kit_lib]

file mkdir [file dirname [file normalize $out]]
set temporary $out.[pid].tmp
set channel [open $temporary w]
puts $channel ".. Generated file: written by flow/article_comparison.tcl, do not edit."
puts $channel ".. Ours read from $ours_name of commit $commit,"
puts $channel ".. the kit's from $kit_name."
puts $channel ""
set heading "dfxtp_1 setup beside the sequential-timing article"
puts $channel $heading
puts $channel [string repeat = [string length $heading]]
puts $channel ""
puts $channel "1 Design"
puts $channel "--------"
puts $channel ""
puts $channel "The sequential-timing article (Flip-flop timing in the library, section Quick\
Check) quotes the setup time of $cell at 0.01 ns CLK and D slews. This page\
sets those figures beside a lookup at the same point in the kit's shipped\
table ($kit_name) and in the project's own library ($ours_name of commit\
$commit). It is a comparison and not a pass mark."
puts $channel ""
puts $channel "Both Liberty files are read in the setup_rising group of pin D, related to\
CLK, with rise_constraint for a rising D and fall_constraint for a falling D.\
Each value is looked up at 0.01 ns on both axes."
puts $channel ""

puts $channel "2 Setup at 0.01 ns slews"
puts $channel "------------------------"
puts $channel ""
puts $channel "The following table gives the three figures and their differences."
puts $channel ""
puts $channel ".. list-table::"
puts $channel "   :header-rows: 1"
puts $channel ""
set headers {{Edge of D} {Article (ns)} {Kit (ns)} {Ours (ns)} {Ours less article (ps)} \
                 {Ours less article (%)} {Ours less kit (ps)} {Kit less article (ps)}}
foreach line [concat [list $headers] $rows] {
    if {$line ne $headers} {
        lassign $line label quoted kit ours
        set line [lreplace $line 1 3 [format %.4f $quoted] [format %.4f $kit] [format %.4f $ours]]
    }
    set first 1
    foreach entry $line {
        puts $channel [expr {$first ? "   * - $entry" : "     - $entry"}]
        set first 0
    }
}
close $channel
file rename -force $temporary $out
puts "wrote $out"
