namespace eval counter_flow {}

# lowest slack of a dict of corner figures
proc counter_flow::worst {figures} {
    if {[dict size $figures] == 0} {
        error "no corner figures"
    }
    set lowest {}
    dict for {corner value} $figures {
        if {![string is double -strict $value]} {
            error "corner $corner: \"$value\" is not a number"
        }
        # openroad gives a slack of about 1e30 where no path is timed
        if {abs($value) > 1e6} {
            error "corner $corner: $value ns, so no path was timed"
        }
        if {$lowest eq {} || $value < $lowest} {
            set lowest $value
        }
    }
    return $lowest
}

# error count that the kit's klayout deck prints at its end
proc counter_flow::drc_errors {log} {
    set counts [regexp -all -inline -line {^Number of DRC errors: (\d+)$} $log]
    if {[llength $counts] != 2} {
        error "the DRC log gives no single error count"
    }
    return [lindex $counts 1]
}

# "name value" lines written by timing.tcl
proc counter_flow::read_figures {text} {
    set figures {}
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "figure line \"$line\" is not a name and a number"
        }
        dict set figures {*}$line
    }
    return $figures
}
