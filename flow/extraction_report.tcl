# ----------------------------------------------------------------------------
# extraction_report.tcl  plain and extracted netlists at the same points
# ----------------------------------------------------------------------------
# sneakpulse flow/extraction_report.tcl -cells "dfxtp_4 dfxtp_1" -commit abc1234 \
#     -command "make extraction-report" -out doc/extraction_change.rst \
#     ?-results build/results? ?-kit_lib FILE? ?-corner tt?
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow corners.tcl]
source [file join $root flow cells.tcl]

# CLK and D slews of the setup points (ns), grid points of ours and the kit's
set setup_slews {0.01 0.5 1.5}

proc fail {message} {
    puts stderr "extraction_report: $message"
    exit 1
}

# Path as the reader knows it, relative to the project root where it lies below
proc shown {path} {
    set path [file normalize $path]
    set prefix $::root/
    if {[string first $prefix $path] == 0} { return [string range $path [string length $prefix] end] }
    return $path
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------
set options [dict create -corner tt -cells {} -commit {} -command {} -out {} \
                 -results [file join $root build results] -kit_lib {}]
if {[llength $argv] % 2} { fail "options come in pairs: $argv" }
foreach {name value} $argv {
    if {![dict exists $options $name]} { fail "unknown option '$name'" }
    dict set options $name $value
}
foreach name {-cells -commit -command -out} {
    if {[dict get $options $name] eq ""} { fail "$name is missing" }
}
set corner  [dict get $options -corner]
set cells   [dict get $options -cells]
set results [dict get $options -results]
set kit_lib [dict get $options -kit_lib]
if {$kit_lib eq ""} {
    if {[catch {corner_info $corner} info]} { fail $info }
    set kit_lib [dict get $info kit_lib]
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
proc read_result {path} {
    if {![file isfile $path]} { error "result file $path is missing" }
    set channel [open $path r]
    set text [result_text [read $channel]]
    close $channel
    if {[catch {dict size $text}]} { error "$path: not a well-formed Tcl dict" }
    return $text
}

# index_1, index_2 and values of one table, checked for shape and numbers
proc result_table {result path name} {
    foreach key [list index_1 index_2 $name] {
        if {![dict exists $result $key]} { error "$path: no $key" }
    }
    set table [dict create index_1 [dict get $result index_1] index_2 [dict get $result index_2] \
                   values [dict get $result $name]]
    check_table $table "$path: $name"
    return $table
}

proc check_table {table where} {
    set columns [llength [dict get $table index_2]]
    foreach key {index_1 index_2} {
        foreach number [dict get $table $key] {
            if {![string is double -strict $number]} { error "$where: $key holds '$number'" }
        }
    }
    if {[llength [dict get $table values]] != [llength [dict get $table index_1]]} {
        error "$where: [llength [dict get $table values]] rows for\
               [llength [dict get $table index_1]] points of index_1"
    }
    foreach row [dict get $table values] {
        if {[llength $row] != $columns} { error "$where: a row of [llength $row] values for $columns points of index_2" }
        foreach number $row {
            if {![string is double -strict $number]} { error "$where: value '$number' is not a number" }
        }
    }
}

# Grid position of a point. Index points are written with 6 to 10 digits, so
# they are matched to a part in 10^4.
proc position {index value what where} {
    set i 0
    foreach point $index {
        if {abs($point - $value) <= 1e-4 * abs($value)} { return $i }
        incr i
    }
    error "$where: no $what point at $value (index $index)"
}

proc grid_value {table x y where} {
    set row    [position [dict get $table index_1] $x index_1 $where]
    set column [position [dict get $table index_2] $y index_2 $where]
    return [lindex [dict get $table values] $row $column]
}

proc kit_value {table x y where} {
    position [dict get $table index_1] $x index_1 $where
    position [dict get $table index_2] $y index_2 $where
    return [lookup_table -index_1 [dict get $table index_1] -index_2 [dict get $table index_2] \
                -values [dict get $table values] -at [list $x $y]]
}

proc percent {value base what} {
    if {$base == 0} { error "$what is zero, so no change in percent can be given" }
    return [expr {100.0 * ($value - $base) / abs($base)}]
}

# First, middle and last point of an index
proc three_points {index} {
    set count [llength $index]
    if {$count < 3} { error "index $index has fewer than 3 points" }
    return [list [lindex $index 0] [lindex $index [expr {($count - 1) / 2}]] [lindex $index end]]
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# One row: label, point, plain, extracted and kit (ns)
proc row {label first second plain extracted kit} {
    set where "$label at $first, $second"
    return [list $label $first $second $plain $extracted \
                [expr {1000.0 * ($extracted - $plain)}] [percent $extracted $plain "plain $where"] \
                $kit [percent $plain $kit "kit $where"] [percent $extracted $kit "kit $where"]]
}

set clock_rows {}
set setup_rows {}
set read_files {}
if {[catch {
    if {![file isfile $kit_lib]} { error "no kit Liberty $kit_lib" }
    set unit [dict get [read_kit_header $kit_lib] time_unit]
    if {$unit ne "1ns"} { error "$kit_lib: time_unit is '$unit', not 1ns" }

    foreach cell $cells {
        set kit_cell sky130_fd_sc_hd__$cell
        foreach kind {plain extracted} {
            foreach job {clock_to_q setup_rise setup_fall} {
                set path [file join $results $kind $corner $cell $job.tcl]
                set result($kind,$job) [read_result $path]
                set file($kind,$job) $path
                lappend read_files [shown $path]
            }
        }

        # Clock-to-Q at the kit's first, middle and last slew and load
        foreach name {cell_rise cell_fall} {
            set kit [read_liberty_table $kit_lib $kit_cell Q CLK rising_edge $name]
            check_table $kit "$kit_lib: $kit_cell $name"
            foreach slew [three_points [dict get $kit index_1]] {
                foreach load [three_points [dict get $kit index_2]] {
                    set values {}
                    foreach kind {plain extracted} {
                        set path $file($kind,clock_to_q)
                        set table [result_table $result($kind,clock_to_q) $path $name]
                        lappend values [grid_value $table $slew $load "$path: $name"]
                    }
                    lappend values [kit_value $kit $slew $load "$kit_lib: $kit_cell $name"]
                    dict lappend clock_rows $cell [row $name $slew $load {*}$values]
                }
            }
        }

        # Setup of a rising and a falling D at equal CLK and D slews
        foreach {job edge label} {setup_rise rise {rising D} setup_fall fall {falling D}} {
            set kit [read_liberty_table $kit_lib $kit_cell D CLK setup_rising ${edge}_constraint]
            check_table $kit "$kit_lib: $kit_cell ${edge}_constraint"
            foreach slew $setup_slews {
                set values {}
                foreach kind {plain extracted} {
                    set path $file($kind,$job)
                    set table [result_table $result($kind,$job) $path values]
                    lappend values [grid_value $table $slew $slew "$path: values"]
                }
                lappend values [kit_value $kit $slew $slew "$kit_lib: $kit_cell ${edge}_constraint"]
                dict lappend setup_rows $cell [row $label $slew $slew {*}$values]
            }
        }
    }
} message]} {
    fail $message
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
proc list_table {channel headers rows} {
    puts $channel ".. list-table::"
    puts $channel "   :header-rows: 1"
    puts $channel ""
    foreach line [concat [list $headers] $rows] {
        set first 1
        foreach cell $line {
            puts $channel [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    puts $channel ""
}

proc formatted {entry} {
    lassign $entry label first second plain extracted change_ps change_pct kit plain_kit extracted_kit
    return [list $label $first $second [format %.4f $plain] [format %.4f $extracted] \
                [format %+.2f $change_ps] [format %+.1f $change_pct] [format %.4f $kit] \
                [format %+.1f $plain_kit] [format %+.1f $extracted_kit]]
}

proc title {channel text underline} {
    puts $channel $text
    puts $channel [string repeat $underline [string length $text]]
    puts $channel ""
}

set out [dict get $options -out]
set commit [dict get $options -commit]
set command [dict get $options -command]
set plain_dir [shown [file join $results plain $corner]]
set extracted_dir [shown [file join $results extracted $corner]]
set kit_name [file tail $kit_lib]
set cell_names [join $cells ", "]

file mkdir [file dirname [file normalize $out]]
set temporary $out.[pid].tmp
set channel [open $temporary w]
puts $channel ".. Generated file: written by flow/extraction_report.tcl, do not edit."
puts $channel ".. Results read from $plain_dir and $extracted_dir,"
puts $channel ".. brought up to date by $command on commit $commit."
puts $channel ".. Kit tables read from $kit_name for comparison."
puts $channel ""
title $channel "What extraction changes at $corner" =

title $channel "1 Design" -
puts $channel "Each cell is characterised on two netlists of the same layout. The extracted\
netlist is Magic's capacitance-only extraction of the kit layout and gives the\
library. The plain netlist is the kit's own SPICE, whose devices carry width and\
length only, with no diffusion areas and no wiring capacitance. The tables below\
give both at the same points, from the project's own ngspice runs, with the\
kit's table value ($kit_name) beside them for comparison."
puts $channel ""
puts $channel "The figures were read from the result files under ``$plain_dir`` and\
``$extracted_dir`` (clock_to_q, setup_rise and setup_fall of $cell_names), brought\
up to date by ``$command`` on commit $commit. A change is the extracted value less\
the plain one, in ps and in percent of the plain value. A figure against the kit\
is in percent of the kit's value."
puts $channel ""

set headers {Table {Slew (ns)} {Load (pF)} {Plain (ns)} {Extracted (ns)} {Change (ps)} {Change (%)} \
                 {Kit (ns)} {Plain against kit (%)} {Extracted against kit (%)}}
title $channel "2 Clock-to-Q" -
foreach cell $cells {
    puts $channel "The following table gives the clock-to-Q delays of $cell at the first, middle\
and last slew and load of the kit's grid."
    puts $channel ""
    list_table $channel $headers [lmap entry [dict get $clock_rows $cell] {formatted $entry}]
}

set headers {Edge {CLK slew (ns)} {D slew (ns)} {Plain (ns)} {Extracted (ns)} {Change (ps)} \
                 {Change (%)} {Kit (ns)} {Plain against kit (%)} {Extracted against kit (%)}}
title $channel "3 Setup" -
foreach cell $cells {
    puts $channel "The following table gives the setup time of D to the rising CLK edge of $cell,\
for a rising and a falling D, at three pairs of equal CLK and D slews."
    puts $channel ""
    list_table $channel $headers [lmap entry [dict get $setup_rows $cell] {formatted $entry}]
}
close $channel
file rename -force $temporary $out
puts "wrote $out ([llength $read_files] result files read)"
