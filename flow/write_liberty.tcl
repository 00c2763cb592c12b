# ----------------------------------------------------------------------------
# write_liberty.tcl  Liberty files of one corner from the results
# ----------------------------------------------------------------------------
# sneakpulse flow/write_liberty.tcl -corner tt -kind extracted -cells "dfxtp_4 dfxtp_1" \
#     -out build/liberty/extracted/tt ?-results build/results?
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow corners.tcl]

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------
set options [dict create -corner tt -kind extracted -cells {} -out {} \
                 -results [file join $root build results]]
if {[llength $argv] % 2} { error "write_liberty.tcl: options come in pairs: $argv" }
foreach {name value} $argv {
    if {![dict exists $options $name]} { error "write_liberty.tcl: unknown option '$name'" }
    dict set options $name $value
}
foreach name {-cells -out} {
    if {[dict get $options $name] eq ""} { error "write_liberty.tcl: $name is missing" }
}
set corner   [dict get $options -corner]
set kind     [dict get $options -kind]
set out      [dict get $options -out]
set info     [corner_info $corner]
set lef      [file join [dict get $info kit_lef_dir] sky130_fd_sc_hd.lef]

# ----------------------------------------------------------------------------
# Inputs of one cell
# ----------------------------------------------------------------------------
proc read_cell {path} {
    if {![file readable $path]} { error "write_liberty.tcl: cell definition $path is missing" }
    source $path
    dict set cell file $path
    return $cell
}

# Every kind of arc needs its own result file beside the pin capacitances
proc read_results {folder cell} {
    set needed [list pin_capacitance]
    foreach arc [dict get $cell arcs] {
        set arc_kind [dict get $arc kind]
        if {$arc_kind ni $needed} { lappend needed $arc_kind }
    }
    foreach result_kind $needed {
        set path [file join $folder $result_kind.tcl]
        if {![file exists $path]} { error "write_liberty.tcl: result file $path is missing" }
    }

    set results {}
    foreach path [lsort [glob -nocomplain -directory $folder *.tcl]] {
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {[catch {dict size $text}]} { error "$path: not a well-formed Tcl dict" }
        dict set text file $path
        lappend results $text
    }
    return $results
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
file mkdir $out
set left_out {}
foreach name [dict get $options -cells] {
    set cell [read_cell [file join $root cells $name.tcl]]
    if {[dict get $cell name] ne $name} {
        error "write_liberty.tcl: cells/$name.tcl defines [dict get $cell name]"
    }
    set results [read_results [file join [dict get $options -results] $kind $corner $name] $cell]
    set target [file join $out $name.lib]
    try {
        set library [write_liberty -kit_lib [dict get $info kit_lib] -lef $lef -cell $cell \
                         -results $results -conditions [dict get $info conditions] -out $target]
        puts "wrote $target ($library)"
    } trap {SNEAKPULSE LEFT_OUT} message {
        puts stderr $message
        lappend left_out [list $name $message]
    }
}

# A cell left out stands in the list with its misses, and the run goes on
set channel [open [file join $out left_out.txt] w]
foreach entry $left_out { puts $channel [join $entry "  "] }
close $channel
if {[llength $left_out]} {
    puts "left out at $corner: [join [lmap entry $left_out {lindex $entry 0}] {, }]\
          (listed in [file join $out left_out.txt])"
}
