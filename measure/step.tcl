source [file join [file dirname [info script]] wrdata.tcl]

namespace eval step {}

# Columns resampled on a uniform grid from the first to the last row.
proc step::resample {times values spacing} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$spacing <= 0 || $last - $first < 2 * $spacing} {
        error "run too short for a $spacing s grid"
    }
    set grid {}
    set result {}
    set count [llength $times]
    set i 1
    for {set k 0} {$first + $k * $spacing <= $last} {incr k} {
        set time [expr {$first + $k * $spacing}]
        while {$i < $count - 1 && [lindex $times $i] < $time} {
            incr i
        }
        lappend grid $time
        lappend result [wrdata::at $times $values $i $time]
    }
    list $grid $result
}

# Times where the left plates' differential has made a share of its step.
proc step::plate_time {times plates share} {
    set before [lindex $plates 0]
    set after [lindex $plates end]
    set swing [expr {$after - $before}]
    if {abs($swing) < 1e-6} {
        error "the left plates do not step"
    }
    set direction [expr {$swing > 0 ? "rise" : "fall"}]
    set edges [wrdata::crossings $times $plates [expr {$before + $share * $swing}] $direction]
    if {[llength $edges] == 0} {
        error "the left plates do not cross $share of their step"
    }
    lindex $edges 0 0
}

# Signed remaining error, final minus reached, as a share of the output step.
proc step::errors {values start final} {
    set size [expr {$final - $start}]
    if {$size == 0} {
        error "the output has no step"
    }
    set result {}
    foreach value $values {
        lappend result [expr {($final - $value) / $size}]
    }
    return $result
}

# Least-squares line through y(x).
proc step::line {xs ys} {
    set n [llength $xs]
    if {$n < 5} {
        error "$n points to fit, 5 needed"
    }
    set mean_x 0.0
    set mean_y 0.0
    foreach x $xs y $ys {
        set mean_x [expr {$mean_x + $x / $n}]
        set mean_y [expr {$mean_y + $y / $n}]
    }
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
    }
    set slope [expr {$sxy / $sxx}]
    list [expr {$mean_y - $slope * $mean_x}] $slope
}

# Rows of the error from high to low share of the step, as {open close}: the
# window opens where the error last leaves the high band and closes where it
# falls under the low one for good, which must be in the first half of the
# run, whose last row gives the final value.
proc step::window {times errors high low} {
    set open -1
    set count [llength $errors]
    for {set i 0} {$i < $count} {incr i} {
        if {abs([lindex $errors $i]) >= $high} {
            set open $i
        }
    }
    if {$open < 0 || $open == $count - 1} {
        error "the error never leaves $high of the step"
    }
    set close -1
    for {set i [expr {$count - 1}]} {$i > $open} {incr i -1} {
        if {abs([lindex $errors $i]) >= $low} {
            set close [expr {$i + 1}]
            break
        }
    }
    if {$close < 0 || $close >= $count} {
        error "the error never falls under $low of the step"
    }
    if {[lindex $times $close] > ([lindex $times 0] + [lindex $times end]) / 2.0} {
        error "the error falls under $low of the step only in the last half of the run"
    }
    list $open $close
}

# Exponential through rows first to last - 1 of one sign, as {tau intercept},
# the intercept being the signed share at time zero.
proc step::exponential {times errors first last} {
    set sign [expr {[lindex $errors $first] > 0 ? 1 : -1}]
    set xs {}
    set ys {}
    for {set i $first} {$i < $last} {incr i} {
        set error [lindex $errors $i]
        if {$error * $sign <= 0} {
            error "the error changes sign inside the fit"
        }
        lappend xs [lindex $times $i]
        lappend ys [expr {log(abs($error))}]
    }
    lassign [line $xs $ys] constant slope
    if {$slope >= 0} {
        error "the error does not decay"
    }
    list [expr {-1.0 / $slope}] [expr {$sign * exp($constant)}]
}

# Largest distance in log of the error from a sum of exponentials
# {tau intercept ...} over rows first to last - 1.
proc step::residual {times errors first last terms} {
    set worst 0.0
    for {set i $first} {$i < $last} {incr i} {
        set time [lindex $times $i]
        set sum 0.0
        foreach {tau intercept} $terms {
            set sum [expr {$sum + $intercept * exp(-$time / $tau)}]
        }
        set error [lindex $errors $i]
        if {$sum * $error <= 0} {
            return inf
        }
        set worst [expr {max($worst, abs(log($error / $sum)))}]
    }
    return $worst
}

# Start of the fit in rows open to close - 1. A step that rings early in the
# window is fitted from the largest error of its last run of one sign, which
# must still lie a decade above low.
proc step::last_sign_run {errors open close low} {
    set first $open
    for {set i [expr {$open + 1}]} {$i < $close} {incr i} {
        if {[lindex $errors $i] * [lindex $errors [expr {$i - 1}]] <= 0} {
            set first $i
        }
    }
    if {$first == $open} {
        return $open
    }
    set peak $first
    for {set i $first} {$i < $close} {incr i} {
        if {abs([lindex $errors $i]) > abs([lindex $errors $peak])} {
            set peak $i
        }
    }
    if {abs([lindex $errors $peak]) < 10.0 * $low} {
        error "the error rings down to [format %.2g [expr {abs([lindex $errors $peak])}]] of the step inside the window"
    }
    return $peak
}

# One exponential through the window, as {tau intercept residual}.
proc step::decay {times errors high low} {
    lassign [window $times $errors $high $low] open close
    set open [last_sign_run $errors $open $close $low]
    lassign [exponential $times $errors $open $close] tau intercept
    list $tau $intercept [residual $times $errors $open $close [list $tau $intercept]]
}

# One exponential through the lower decade of the window alone, where the
# whole window is not straight, as {tau intercept residual}.
proc step::late_decay {times errors high low} {
    lassign [window $times $errors $high $low] open close
    set open [last_sign_run $errors $open $close $low]
    set middle [expr {sqrt($high * $low)}]
    set split -1
    for {set i $open} {$i < $close} {incr i} {
        if {abs([lindex $errors $i]) < $middle} {
            set split $i
            break
        }
    }
    if {$split < 0} {
        error "the error never falls under $middle of the step"
    }
    lassign [exponential $times $errors $split $close] tau intercept
    list $tau $intercept [residual $times $errors $split $close [list $tau $intercept]]
}

# Wrong-way kick: largest share beyond the start, away from the final value,
# and the index where it turns.
proc step::kick {errors} {
    set top 1.0
    set turn 0
    set i 0
    foreach error $errors {
        if {$error > $top} {
            set top $error
            set turn $i
        }
        incr i
    }
    list [expr {$top - 1.0}] $turn
}

# Largest slope toward the final value after index first, taken over span.
proc step::slew {times values first final span} {
    set spacing [expr {[lindex $times 1] - [lindex $times 0]}]
    set offset [expr {max(1, round($span / $spacing))}]
    set sense [expr {$final > [lindex $values $first] ? 1.0 : -1.0}]
    set top 0.0
    set last [expr {[llength $values] - 1 - $offset}]
    for {set i $first} {$i <= $last} {incr i} {
        set slope [expr {$sense * ([lindex $values [expr {$i + $offset}]] - [lindex $values $i]) \
            / ([lindex $times [expr {$i + $offset}]] - [lindex $times $i])}]
        set top [expr {max($top, $slope)}]
    }
    if {$top <= 0} {
        error "the output never moves toward its final value"
    }
    return $top
}

# Largest excursion past the final value as {share index}.
proc step::overshoot {errors first} {
    set top 0.0
    set where $first
    for {set i $first} {$i < [llength $errors]} {incr i} {
        set error [lindex $errors $i]
        if {-$error > $top} {
            set top [expr {-$error}]
            set where $i
        }
    }
    list $top $where
}

# Figures of one step run: columns time, left-plate differential, output
# differential. The output starts where the plates have made 1 % of their
# step, times count from 50 %, and the final value is the last row's.
proc step::figures {columns {spacing 0.1e-9}} {
    lassign $columns times plates outputs
    set onset [plate_time $times $plates 0.01]
    set start_time [plate_time $times $plates 0.5]
    lassign [resample $times $outputs $spacing] grid values
    lassign [resample $times $plates $spacing] - plate_values

    set before [lsearch -real -sorted -bisect $grid $onset]
    if {$before < 0} {
        error "no rows before the packet"
    }
    set start [lindex $values $before]
    set final [lindex $values end]
    set plate_step [expr {[lindex $plate_values end] - [lindex $plate_values 0]}]

    set first [expr {[lsearch -real -sorted -bisect $grid $start_time] + 1}]
    set times_after {}
    foreach time [lrange $grid $first end] {
        lappend times_after [expr {$time - $start_time}]
    }
    set values_after [lrange $values $first end]
    set errors [errors $values_after $start $final]
    dict create start_time $start_time output_step [expr {$final - $start}] \
        plate_step $plate_step times $times_after values $values_after errors $errors
}

# Exponential fits of a run's error, whole window and lower decade.
proc step::fits {run high low} {
    set times [dict get $run times]
    set errors [dict get $run errors]
    lassign [decay $times $errors $high $low] tau intercept residual
    dict create tau $tau intercept $intercept residual $residual \
        late [late_decay $times $errors $high $low]
}

# Kick, slew and overshoot of a run.
proc step::motion {run} {
    set times [dict get $run times]
    set values [dict get $run values]
    set errors [dict get $run errors]
    lassign [kick $errors] kick turn
    set slew [slew $times $values $turn [lindex $values end] 1e-9]
    lassign [overshoot $errors $turn] over where
    dict create kick_share [expr {$kick * abs([dict get $run output_step] / [dict get $run plate_step])}] \
        turn_time [lindex $times $turn] slew $slew overshoot $over overshoot_time [lindex $times $where]
}

proc step::small {columns high low} {
    set run [figures $columns]
    dict merge [fits $run $high $low] [dict create output_step [dict get $run output_step]]
}

proc step::large {columns high low} {
    set run [figures $columns]
    dict merge [motion $run] [fits $run $high $low] [dict create output_step [dict get $run output_step]]
}
