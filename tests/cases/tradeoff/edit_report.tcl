# ----------------------------------------------------------------------------
# edit_report.tcl  tradeoff.tcl on an edited path report
# ----------------------------------------------------------------------------
# TRADEOFF_EDIT="drop|double|garble|none TEXT" sta -no_init -no_splash -exit edit_report.tcl
# Every line of the report_checks text that holds TEXT is dropped, doubled or
# has its first digit made an x before tradeoff.tcl reads it. The library is
# passed through argv.
set here [file dirname [file normalize [info script]]]
lassign $::env(TRADEOFF_EDIT) action text

rename report_checks sta_report_checks
proc report_checks {args} {
    global action text

    # tradeoff.tcl has a string redirect open around this call, so the report
    # is taken from it and the edited text put back into a fresh one
    sta::redirect_string_begin
    sta_report_checks {*}$args
    set report [sta::redirect_string_end]

    set lines {}
    foreach line [split $report \n] {
        if {$action ne "none" && [string first $text $line] >= 0} {
            switch $action {
                double { lappend lines $line $line }
                garble { lappend lines [regsub {[0-9]} $line x] }
            }
        } else {
            lappend lines $line
        }
    }
    sta::redirect_string_begin
    puts -nonewline [join $lines \n]
}

set argv [list [file join $here dfxtp_1_case.lib]]
source [file join $here .. .. .. sta tradeoff.tcl]
