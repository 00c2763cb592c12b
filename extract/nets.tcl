# ----------------------------------------------------------------------------
# nets.tcl  Magic extraction of chosen nets, one pass a run
# ----------------------------------------------------------------------------
# Run twice by nets.sh inside Magic from the run's scratch folder, with
# NETS_PASS (1 or 2), NETS_DEF, NETS_LIST (one net name a line),
# NETS_TECHLEF and NETS_LEF in the environment. Pass 1 writes pass1/,
# flat/, members.txt and timing1.txt, pass 2 reads members.txt and writes
# pass2/, summary.txt and timing2.txt. Each of pass1/, flat/ and pass2/
# holds Magic's netlist of its extraction.

proc fail {message} {
    puts stderr "nets.tcl: $message"
    exit 1
}

# Magic's interpreter has no clock ensemble, so its command is called directly
proc milliseconds {} {
    return [::tcl::clock::milliseconds]
}

proc read_lines {path} {
    set channel [open $path r]
    set lines [split [read -nonewline $channel] \n]
    close $channel
    return $lines
}

# Quoted and bare words of one .ext line
proc ext_words {line} {
    set words {}
    foreach {whole quoted bare} [regexp -all -inline {"([^"]*)"|(\S+)} $line] {
        lappend words [expr {$quoted ne "" ? $quoted : $bare}]
    }
    return $words
}

# Union of node names joined by merge lines
proc find_root {name} {
    upvar #0 parent parent
    while {$parent($name) ne $name} {
        set parent($name) $parent($parent($name))
        set name $parent($name)
    }
    return $name
}

proc copy_files {pattern folder} {
    file mkdir $folder
    set files [lsort [glob -nocomplain $pattern]]
    foreach path $files {
        file copy -force $path $folder
    }
    return [llength $files]
}

proc base_name {name} {
    regsub {\.n[0-9]+$} $name {} name
    return $name
}

# Magic's netlist of the loaded cell, written from the .ext files that
# this run has just written. The reader holds its own sums of those files to
# it, so that a file cut short or edited after the run is caught.
proc write_netlist {path} {
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice extresist off
    ext2spice -o $path
    if {![file exists $path]} {
        fail "ext2spice wrote no $path"
    }
}

proc write_timing {path pairs} {
    set channel [open $path w]
    foreach {key value} $pairs {
        puts $channel [format "%-13s %d" $key $value]
    }
    close $channel
}

if {[catch {
    set pass     $::env(NETS_PASS)
    set def      $::env(NETS_DEF)
    set techlef  $::env(NETS_TECHLEF)
    set lef      $::env(NETS_LEF)
    if {$pass ni {1 2}} {
        fail "NETS_PASS is '$pass', not 1 or 2"
    }

    # Chosen nets
    set chosen {}
    foreach line [read_lines $::env(NETS_LIST)] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 1} {
            fail "$::env(NETS_LIST): '$line' is not one net name"
        }
        lappend chosen $line
    }
    if {[llength $chosen] == 0} {
        fail "$::env(NETS_LIST) names no net"
    }

    set design {}
    foreach line [read_lines $def] {
        if {[regexp {^\s*DESIGN\s+(\S+)\s*;} $line -> design]} {
            break
        }
    }
    if {$design eq ""} {
        fail "$def has no DESIGN line"
    }

    # Layout
    # Pass 1 labels every net with its DEF name. Pass 2 does not, because
    # the label of a net that also has a DEF pin becomes a second rnode of
    # the pin's name in the middle of the wire, and resist lines name their
    # rnodes only by name.
    set start [milliseconds]
    lef read $techlef
    lef read $lef
    if {$pass == 1} {
        def read $def -labels
    } else {
        def read $def
    }
    load $design
    if {[cellname list self] ne $design} {
        fail "loaded [cellname list self] instead of $design"
    }
    select top cell
    set read_ms [expr {[milliseconds] - $start}]

    # Extraction, capacitance only
    # The extraction writes every coupling capacitor that is not zero, so no
    # threshold applies. Resistance is left out because "extract do
    # resistance" makes the extraction report errors and changes nothing
    # that extresist writes.
    set start [milliseconds]
    extract no resistance
    extract all
    set extract_ms [expr {[milliseconds] - $start}]
    if {![file exists $design.ext]} {
        fail "Magic wrote no $design.ext"
    }

    if {$pass == 1} {
        # Pass 1, nets and their members
        copy_files *.ext pass1
        set start [milliseconds]
        write_netlist $design.spice
        file copy -force $design.spice pass1
        set netlist_ms [expr {[milliseconds] - $start}]

        array set parent {}
        set ports 0
        foreach line [read_lines $design.ext] {
            set words [ext_words $line]
            switch -- [lindex $words 0] {
                port {
                    incr ports
                }
                node - substrate {
                    set name [lindex $words 1]
                    if {![info exists parent($name)]} {
                        set parent($name) $name
                    }
                }
                merge {
                    foreach name [lrange $words 1 2] {
                        if {![info exists parent($name)]} {
                            set parent($name) $name
                        }
                    }
                    set first [find_root [lindex $words 1]]
                    set second [find_root [lindex $words 2]]
                    if {$first ne $second} {
                        set parent($second) $first
                    }
                }
            }
        }
        # extresist writes nothing for a cell with no port
        if {$ports == 0} {
            fail "$design has no top-level pin, so extresist would write no network"
        }
        set missing {}
        foreach net $chosen {
            if {![info exists parent($net)]} {
                lappend missing $net
            }
        }
        if {[llength $missing] > 0} {
            fail "not a net of $design: [join $missing {, }]"
        }
        foreach name [lsort [array names parent]] {
            lappend members([find_root $name]) $name
        }
        set channel [open members.txt w]
        foreach net $chosen {
            puts $channel [concat $net $members([find_root $net])]
        }
        close $channel

        # The block flattened and extracted in one piece. Magic's merge
        # corrections of the hierarchical pass lose part of some nets' own
        # area (the routed block's clk and data_in, 7.8% of their total), so
        # the flat node line gives each net's capacitance to ground.
        set start [milliseconds]
        select clear
        flatten flat_$design
        load flat_$design
        if {[cellname list self] ne "flat_$design"} {
            fail "loaded [cellname list self] instead of flat_$design"
        }
        extract no resistance
        extract all
        if {![file exists flat_$design.ext]} {
            fail "Magic wrote no flat_$design.ext"
        }
        write_netlist flat_$design.spice
        file mkdir flat
        file rename -force flat_$design.ext [file join flat $design.ext]
        file rename -force flat_$design.spice [file join flat $design.spice]
        set flat_ms [expr {[milliseconds] - $start}]

        write_timing timing1.txt [list read_ms $read_ms extract_ms $extract_ms netlist_ms $netlist_ms \
            flat_ms $flat_ms]
    } else {
        # Pass 2, resistor networks
        # Black-box mode makes every signal pin of the abstract cells a drive
        # point, so every net that reaches a cell pin is extracted, with the pins
        # as rnodes named after them. Simplification is off so that no series
        # nodes are merged, and the tolerance then changes nothing.
        array set net_of {}
        foreach line [read_lines members.txt] {
            set net [lindex $line 0]
            foreach name [lrange $line 1 end] {
                set net_of($name) $net
            }
        }
        extresist blackbox on
        extresist simplify off
        extresist tolerance 1
        foreach name [lsort [array names net_of]] {
            extresist include $name
        }
        set start [milliseconds]
        extresist all
        set extresist_ms [expr {[milliseconds] - $start}]
        if {![file exists $design.res.ext]} {
            fail "extresist wrote no $design.res.ext"
        }

        set start [milliseconds]
        ext2spice format ngspice
        ext2spice cthresh 0
        ext2spice rthresh 0
        ext2spice extresist on
        ext2spice -o $design.spice
        set ext2spice_ms [expr {[milliseconds] - $start}]
        if {![file exists $design.spice]} {
            fail "ext2spice wrote no $design.spice"
        }
        copy_files *.ext pass2
        copy_files $design.spice pass2

        # Summary
        # An rnode is named after a node of the .ext file, with ".n<index>"
        # added for the nodes that extresist makes, so its base name gives the
        # net. The names of the cell pins are the same in both passes.
        foreach net $chosen {
            set rnodes($net) 0
            set resistors($net) 0
            set ohms($net) 0.0
        }
        foreach line [read_lines $design.res.ext] {
            set words [ext_words $line]
            switch -- [lindex $words 0] {
                rnode {
                    set base [base_name [lindex $words 1]]
                    if {[info exists net_of($base)]} {
                        incr rnodes($net_of($base))
                    }
                }
                resist {
                    set first [base_name [lindex $words 1]]
                    set second [base_name [lindex $words 2]]
                    if {[info exists net_of($first)] && [info exists net_of($second)]
                            && $net_of($first) eq $net_of($second)} {
                        set net $net_of($first)
                        incr resistors($net)
                        set ohms($net) [expr {$ohms($net) + [lindex $words 3]}]
                    }
                }
            }
        }
        set channel [open summary.txt w]
        puts $channel [format "%-24s %-8s %7s %9s %12s" net network rnodes resistors ohms]
        set bare {}
        foreach net $chosen {
            if {$resistors($net) > 0} {
                set network yes
            } else {
                set network no
                lappend bare $net
            }
            puts $channel [format "%-24s %-8s %7d %9d %12.4f" \
                $net $network $rnodes($net) $resistors($net) $ohms($net)]
        }
        close $channel

        write_timing timing2.txt [list read_ms $read_ms extract_ms $extract_ms \
            extresist_ms $extresist_ms ext2spice_ms $ext2spice_ms]

        if {[llength $bare] > 0} {
            fail "no resistor network from extresist for: [join $bare {, }]"
        }
    }
} message]} {
    fail $message
}

quit -noprompt
