# ----------------------------------------------------------------------------
# map.tcl  maps the register design onto a corner's Liberty files
# ----------------------------------------------------------------------------
# yosys -q -c synth/map.tcl -- build/liberty/extracted/tt ?design.v?
# The folder may come from LIBERTY_DIR instead.
yosys -import

proc fail {message} {
    puts stderr "map: $message"
    exit 1
}

# Number of cells that a selection holds
proc count_cells {args} {
    set printed [tee -q -s result.string select -count {*}$args]
    if {![regexp {(\d+) objects} $printed -> count]} {
        fail "cannot read the cell count from '[string trim $printed]'"
    }
    return $count
}

# Every generic flip-flop and latch type of Yosys, coarse and fine
set generic {t:$_*DFF* t:$*dff* t:$_DLATCH* t:$*dlatch* t:$_SR_* t:$sr t:$_FF_ t:$ff}

# ----------------------------------------------------------------------------
# Liberty files of the corner
# ----------------------------------------------------------------------------
if {[llength $argv] > 0} {
    set folder [lindex $argv 0]
} elseif {[info exists ::env(LIBERTY_DIR)] && $::env(LIBERTY_DIR) ne ""} {
    set folder $::env(LIBERTY_DIR)
} else {
    fail "no folder: pass it after -- or set LIBERTY_DIR"
}
set design [file join [file dirname [file normalize [info script]]] registers.v]
if {[llength $argv] > 1} { set design [lindex $argv 1] }

if {![file isdirectory $folder]} { fail "folder $folder is missing" }
set files [lsort [glob -nocomplain -directory $folder *.lib]]
if {![llength $files]} { fail "folder $folder holds no Liberty file" }

# The kit's cells share their names with the project's, so its library must
# never be given beside them
set liberty_arguments {}
foreach path $files {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {library\s*\(\s*"?([^")\s]+)"?\s*\)} $text -> library]} {
        fail "$path holds no library group"
    }
    if {[string match sky130_fd_sc_* $library]} { fail "$path is the kit library $library" }
    lappend liberty_arguments -liberty $path
}

# ----------------------------------------------------------------------------
# Synthesis and mapping
# ----------------------------------------------------------------------------
read_verilog $design
synth -top registers -flatten

set flops [count_cells {*}$generic]
if {$flops == 0} { fail "$design holds no flip-flop to map" }

dfflibmap {*}$liberty_arguments

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
set left [count_cells {*}$generic]
if {$left > 0} {
    fail "$left of $flops generic flip-flops or latches are left after dfflibmap on $folder"
}
set mapped [count_cells t:* t:$* %d]
if {$mapped != $flops} {
    fail "$flops generic flip-flops became $mapped library cells"
}
puts "map: $flops flip-flops of [file tail $design] mapped onto [llength $files] Liberty files of $folder"
