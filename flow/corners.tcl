# ----------------------------------------------------------------------------
# corners.tcl  corner table and kit location
# ----------------------------------------------------------------------------
# name  conditions  model section  vdd (V)  temp (C)
set corners {
    tt {conditions tt_025C_1v80  section tt  vdd 1.80  temp 25}
    ss {conditions ss_n40C_1v44  section ss  vdd 1.44  temp -40}
    ff {conditions ff_100C_1v95  section ff  vdd 1.95  temp 100}
}

# An empty PDK_ROOT counts as unset, as in extract/cell.sh
proc pdk_root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} { return $::env(PDK_ROOT) }
    return /opt/pdk
}

# The kit folder, or an error that starts with PDK_ROOT as it was given
proc kit_root {} {
    set kit [file join [pdk_root] sky130A]
    if {[file isdirectory $kit]} { return $kit }
    set given PDK_ROOT=[pdk_root]
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { append given " (default)" }
    return -code error -errorcode {SNEAKPULSE NO_KIT} "$given: no sky130A kit at $kit"
}

# Kit Liberty, models and library name of a corner
proc corner_info {name} {
    if {![dict exists $::corners $name]} { error "unknown corner '$name'" }
    set kit [kit_root]
    set info [dict get $::corners $name]
    set conditions [dict get $info conditions]
    set library [file join $kit libs.ref sky130_fd_sc_hd]
    dict set info kit_lib [file join $library lib sky130_fd_sc_hd__$conditions.lib]
    dict set info kit_lef_dir [file join $library lef]
    dict set info models [file join $kit libs.tech combined sky130.lib.spice]
    return $info
}
