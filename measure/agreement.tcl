source [file join [file dirname [info script]] settling.tcl]

namespace eval agreement {}

# Edges and values of the packet: the last p2 pulse, the DAC phase rising
# inside it, v1 at both p2 edges, and the clock edges around it.
proc agreement::phase {columns} {
    lassign $columns times clk p2 dn dp v1
    lassign [settling::last_pulse $times $p2] rise fall
    set dac ""
    foreach line [list $dn $dp] {
        set high [wrdata::maximum $line]
        if {$high <= 0} {
            continue
        }
        foreach edge [wrdata::crossings $times $line [expr {$high / 2.0}] rise] {
            if {[lindex $edge 0] > [lindex $rise 0] && [lindex $edge 0] < [lindex $fall 0]} {
                set dac [lindex $edge 0]
            }
        }
    }
    if {$dac eq ""} {
        error "neither dn nor dp rises inside the packet"
    }
    set level [expr {[wrdata::maximum $clk] / 2.0}]
    set clock_fall ""
    foreach edge [wrdata::crossings $times $clk $level fall] {
        if {[lindex $edge 0] < $dac} {
            set clock_fall [lindex $edge 0]
        }
    }
    set clock_rise ""
    foreach edge [wrdata::crossings $times $clk $level rise] {
        if {[lindex $edge 0] < [lindex $fall 0] + 20e-9} {
            set clock_rise [lindex $edge 0]
        }
    }
    if {$clock_fall eq "" || $clock_rise eq ""} {
        error "no clock edges around the packet"
    }
    dict create dac $dac fall [lindex $fall 0] clock_fall $clock_fall clock_rise $clock_rise \
        start [wrdata::at $times $v1 [lindex $rise 1] [lindex $rise 0]] \
        end [wrdata::at $times $v1 [lindex $fall 1] [lindex $fall 0]] \
        times $times v1 $v1
}

# v1 at a time inside the run
proc agreement::value_at {run time} {
    set times [dict get $run times]
    set index [lsearch -real -sorted -bisect $times $time]
    if {$index < 0 || $index >= [llength $times] - 1} {
        error "no row at $time"
    }
    wrdata::at $times [dict get $run v1] [expr {$index + 1}] $time
}

# Last time of a grid where the share still reaches aim.
proc agreement::cut_time {grid shares aim} {
    set cut ""
    foreach time $grid share $shares {
        if {abs($share) >= $aim} {
            set cut $time
        }
    }
    if {$cut eq "" || $cut >= [lindex $grid end]} {
        error "the model's error never settles through $aim of the step"
    }
    return $cut
}

# Each point {extracted model} as {disagreement_pct counted}, a point
# counting where its extracted error exceeds margin times the drift, and the
# largest counted disagreement last ("" where none counts).
proc agreement::compare {points drift margin} {
    set result {}
    set worst ""
    foreach point $points {
        lassign $point extracted model
        if {abs($extracted) <= $margin * $drift} {
            lappend result [list "" 0]
            continue
        }
        set disagreement [expr {100.0 * abs($model - $extracted) / abs($extracted)}]
        lappend result [list $disagreement 1]
        if {$worst eq "" || $disagreement > $worst} {
            set worst $disagreement
        }
    }
    list $result $worst
}
