source [file join [file dirname [info script]] wrdata.tcl]

namespace eval settling {}

# Edges of the last complete p2 pulse as {time index} pairs.
proc settling::last_pulse {times p2} {
    set threshold [expr {[wrdata::maximum $p2] / 2.0}]
    if {$threshold <= 0} {
        error "p2 never rises"
    }
    set rises [wrdata::crossings $times $p2 $threshold rise]
    set falls [wrdata::crossings $times $p2 $threshold fall]
    if {[llength $falls] == 0 || [llength $rises] == 0} {
        error "no complete p2 pulse"
    }
    set fall [lindex $falls end]
    if {[lindex $rises end 0] > [lindex $fall 0]} {
        error "the last p2 pulse has no falling edge"
    }
    set rise ""
    foreach edge $rises {
        if {[lindex $edge 0] < [lindex $fall 0]} {
            set rise $edge
        }
    }
    if {$rise eq ""} {
        error "the last p2 pulse has no rising edge"
    }
    return [list $rise $fall]
}

# v1 at the rising and at the falling edge of the last p2 pulse.
proc settling::packet {columns} {
    lassign $columns times p2 v1
    lassign [last_pulse $times $p2] rise fall
    list [wrdata::at $times $v1 [lindex $rise 1] [lindex $rise 0]] \
        [wrdata::at $times $v1 [lindex $fall 1] [lindex $fall 0]]
}

proc settling::error_pct {short long} {
    lassign [packet $short] start end
    set final [lindex [packet $long] 1]
    set step [expr {$final - $start}]
    if {$step == 0} {
        error "the packet has no step"
    }
    expr {100.0 * abs($end - $final) / abs($step)}
}

# v1 at every falling edge of p2.
proc settling::held_values {columns} {
    lassign $columns times p2 v1
    set threshold [expr {[wrdata::maximum $p2] / 2.0}]
    if {$threshold <= 0} {
        error "p2 never rises"
    }
    set values {}
    foreach edge [wrdata::crossings $times $p2 $threshold fall] {
        lappend values [wrdata::at $times $v1 [lindex $edge 1] [lindex $edge 0]]
    }
    return $values
}

# Drift per clock from the least-squares slope of pair means, so that the
# reference step of an alternating y cancels. The oldest sample is dropped
# when the count is odd.
proc settling::drift {values} {
    set count [llength $values]
    if {$count < 8} {
        error "$count clocks, 8 needed"
    }
    if {$count % 2} {
        set values [lrange $values 1 end]
    }
    set pairs {}
    foreach {first second} $values {
        lappend pairs [expr {($first + $second) / 2.0}]
    }
    set n [llength $pairs]
    set mean_k [expr {($n - 1) / 2.0}]
    set mean_v 0.0
    foreach value $pairs {
        set mean_v [expr {$mean_v + $value / $n}]
    }
    set numerator 0.0
    set denominator 0.0
    set k 0
    foreach value $pairs {
        set numerator [expr {$numerator + ($k - $mean_k) * ($value - $mean_v)}]
        set denominator [expr {$denominator + ($k - $mean_k) ** 2}]
        incr k
    }
    expr {$numerator / $denominator / 2.0}
}

proc settling::offset {columns a1} {
    if {$a1 <= 0} {
        error "a1 must be positive"
    }
    set slope [drift [held_values $columns]]
    list [expr {$slope / $a1 * 1000.0}] [expr {$slope * 1e6}]
}
