# ----------------------------------------------------------------------------
# read_all.tcl  reads every Liberty file of a folder
# ----------------------------------------------------------------------------
# LIBERTY_DIR=build/liberty/extracted/tt sta -no_init -no_splash -exit sta/read_all.tcl
# sta takes no script arguments, so the folder comes from LIBERTY_DIR unless
# this file is sourced with argv set.

proc fail {message} {
    puts stderr "read_all: $message"
    exit 1
}

if {[info exists argv] && [llength $argv] > 0} {
    set folder [lindex $argv 0]
} elseif {[info exists ::env(LIBERTY_DIR)] && $::env(LIBERTY_DIR) ne ""} {
    set folder $::env(LIBERTY_DIR)
} else {
    fail "no folder: set LIBERTY_DIR or pass it as the first argument"
}
if {![file isdirectory $folder]} { fail "folder $folder is missing" }
set files [lsort [glob -nocomplain -directory $folder *.lib]]
if {![llength $files]} { fail "folder $folder holds no Liberty file" }

# ----------------------------------------------------------------------------
# Read, catching every message
# ----------------------------------------------------------------------------
# read_liberty prints nothing when a file is clean, so any line it prints
# counts against the file.
set problems {}
foreach path $files {
    sta::redirect_string_begin
    set failed [catch {read_liberty $path} message]
    set printed [string trim [sta::redirect_string_end]]
    if {$printed ne ""} { lappend problems $printed }
    if {$failed} { lappend problems "$path: $message" }
}

# ----------------------------------------------------------------------------
# Libraries read
# ----------------------------------------------------------------------------
set libraries [get_libs *]
if {[llength $libraries] != [llength $files]} {
    lappend problems "[llength $files] files gave [llength $libraries] libraries"
}
foreach library $libraries {
    set name [get_name $library]
    # The kit's cells share their names with the project's, so the kit library
    # must never be read beside them
    if {[string match sky130_fd_sc_* $name]} {
        lappend problems "kit library $name is in $folder"
    }
    if {![llength [get_lib_cells -quiet $name/*]]} {
        lappend problems "library $name holds no cell"
    }
}

if {[llength $problems]} {
    foreach problem $problems { puts stderr $problem }
    fail "[llength $problems] warnings or errors reading $folder"
}
puts "read_all: [llength $files] Liberty files of $folder read with no warning or error"
