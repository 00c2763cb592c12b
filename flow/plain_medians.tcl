# ----------------------------------------------------------------------------
# plain_medians.tcl  plain cells against the kit, left out by median
# ----------------------------------------------------------------------------
# tclsh flow/plain_medians.tcl -csv build/signoff/plain/models/reference.tt.csv \
#     -lib_dir build/liberty/plain/tt -cells "dfxtp_4 dfxtp_1" \
#     -limits signoff/plain.limits.toml -run "make plain on commit abc1234"

package require csv

set delay_tables {cell_rise cell_fall rise_transition fall_transition}

proc fail {message} {
    puts stderr "plain_medians: $message"
    exit 1
}

proc median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} { return [lindex $sorted $middle] }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

proc read_lines {path} {
    if {![file isfile $path] || ![file readable $path]} { fail "no file $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split [string trimright $text \n] \n]
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------
set options [dict create -corner tt -csv {} -lib_dir {} -cells {} -limits {} -run {}]
if {[llength $argv] % 2} { fail "options come in pairs: $argv" }
foreach {name value} $argv {
    if {![dict exists $options $name]} { fail "unknown option '$name'" }
    dict set options $name $value
}
dict for {name value} $options {
    if {$value eq ""} { fail "$name is missing" }
}
set corner  [dict get $options -corner]
set csv     [dict get $options -csv]
set lib_dir [dict get $options -lib_dir]
set cells   [dict get $options -cells]
set limits  [dict get $options -limits]
set run     [dict get $options -run]

# Bound of the specification, from the locked limits file
set bound ""
foreach line [read_lines $limits] {
    if {[regexp {^\s*reference_plain_pct\s*=\s*(\S+)\s*(#.*)?$} $line -> value]} {
        if {$bound ne ""} { fail "$limits: reference_plain_pct is set twice" }
        set bound $value
    }
}
if {$bound eq ""} { fail "$limits: no reference_plain_pct" }
if {![string is double -strict $bound] || $bound <= 0} {
    fail "$limits: reference_plain_pct '$bound' is not a positive number"
}

# Cells left out already by the Liberty writer
set list_file [file join $lib_dir left_out.txt]
set earlier {}
if {[file exists $list_file]} {
    foreach line [read_lines $list_file] {
        if {[string trim $line] eq ""} { continue }
        dict set earlier [lindex [split [string trim $line]] 0] $line
    }
}

set judged {}
foreach cell $cells {
    set lib [file join $lib_dir $cell.lib]
    if {[file exists $lib]} {
        lappend judged $cell
    } elseif {![dict exists $earlier $cell]} {
        fail "$cell has no $lib and is not in $list_file"
    }
}

# ----------------------------------------------------------------------------
# Errors against the kit
# ----------------------------------------------------------------------------
set lines [read_lines $csv]
if {![llength $lines] || [string trim [lindex $lines 0]] eq ""} { fail "$csv is empty" }
set header [csv::split [lindex $lines 0]]
foreach column {cell table own_ps kit_ps} {
    set position [lsearch -exact $header $column]
    if {$position < 0} { fail "$csv: no column '$column'" }
    set column_of($column) $position
}

set errors {}
set line_number 1
foreach line [lrange $lines 1 end] {
    incr line_number
    set fields [csv::split $line]
    if {[llength $fields] != [llength $header]} {
        fail "$csv:$line_number: [llength $fields] fields, expected [llength $header]"
    }
    set table [lindex $fields $column_of(table)]
    if {[string match *_constraint $table]} { continue }
    if {$table ni $delay_tables} { fail "$csv:$line_number: unknown table '$table'" }

    set full_name [lindex $fields $column_of(cell)]
    if {![regexp {^sky130_fd_sc_hd__(\w+)$} $full_name -> cell] || $cell ni $judged} {
        fail "$csv:$line_number: cell '$full_name' is not one of the cells judged ($judged)"
    }
    set own [lindex $fields $column_of(own_ps)]
    set kit [lindex $fields $column_of(kit_ps)]
    if {![string is double -strict $own] || ![string is double -strict $kit]} {
        fail "$csv:$line_number: own_ps '$own' or kit_ps '$kit' is not a number"
    }
    if {$kit == 0} { fail "$csv:$line_number: kit_ps is zero" }
    dict lappend errors $cell [expr {100.0 * abs($own - $kit) / abs($kit)}]
}
foreach cell $judged {
    if {![dict exists $errors $cell]} {
        fail "$csv: no delay or slew entry of sky130_fd_sc_hd__$cell"
    }
}

# ----------------------------------------------------------------------------
# Table and verdicts
# ----------------------------------------------------------------------------
puts "Median error of each cell's delays and slews against the kit's $corner tables"
puts "($csv), bound ${bound}% (reference_plain_pct of $limits)"
puts ""
puts [format "%-12s %8s %10s  %s" cell entries median verdict]

set left_out {}
foreach cell $cells {
    if {$cell ni $judged} {
        puts [format "%-12s %8s %10s  %s" $cell - - "left out by the Liberty writer"]
        continue
    }
    set values [dict get $errors $cell]
    set middle [median $values]
    set verdict kept
    if {$middle > $bound} {
        set verdict "left out"
        lappend left_out [list $cell [llength $values] $middle]
    }
    puts [format "%-12s %8d %9.2f%%  %s" $cell [llength $values] $middle $verdict]
}

# Every check is made before the first file is touched
foreach entry $left_out {
    lassign $entry cell count middle
    dict set earlier $cell [format "%s  median error %.2f%% of %d delay and slew entries against\
        the kit's %s tables, above the bound of %s%%, measured by %s" \
        $cell $middle $count $corner $bound $run]
}
set temporary $list_file.[pid].tmp
set channel [open $temporary w]
dict for {cell line} $earlier { puts $channel $line }
close $channel
foreach entry $left_out { file delete [file join $lib_dir [lindex $entry 0].lib] }
file rename -force $temporary $list_file

puts ""
if {[llength $left_out]} {
    puts "left out: [join [lmap entry $left_out {lindex $entry 0}] {, }] (listed in $list_file)"
} else {
    puts "left out: none"
}
