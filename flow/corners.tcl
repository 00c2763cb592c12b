# ----------------------------------------------------------------------------
# corners.tcl  corner table
# ----------------------------------------------------------------------------
# name  conditions  model section  vdd (V)  temp (C)
set corners {
    tt {conditions tt_025C_1v80  section tt  vdd 1.80  temp 25}
    ss {conditions ss_n40C_1v44  section ss  vdd 1.44  temp -40}
    ff {conditions ff_100C_1v95  section ff  vdd 1.95  temp 100}
}

proc pdk_root {} {
    if {[info exists ::env(PDK_ROOT)]} { return $::env(PDK_ROOT) }
    return /opt/pdk
}

# Kit Liberty, models and library name of a corner
proc corner_info {name} {
    if {![dict exists $::corners $name]} { error "unknown corner '$name'" }
    set info [dict get $::corners $name]
    set conditions [dict get $info conditions]
    set kit [file join [pdk_root] sky130A libs.ref sky130_fd_sc_hd]
    dict set info kit_lib [file join $kit lib sky130_fd_sc_hd__$conditions.lib]
    dict set info kit_lef_dir [file join $kit lef]
    dict set info models [file join [pdk_root] sky130A libs.tech combined sky130.lib.spice]
    return $info
}
