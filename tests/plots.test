package require tcltest 2.5
namespace import -force ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] measure plots.tcl]

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# p2 high from 10 ns to fall, 0.1 ns edges; v1 rises as 1 - exp(-t/5 ns)
# from the rise and moves by kick while p2 falls
proc packet_columns {fall kick} {
    set times {}
    set p2 {}
    set v1 {}
    for {set i 0} {$i <= round(($fall + 5e-9) / 1e-10)} {incr i} {
        set time [expr {$i * 1e-10}]
        if {$time <= 10e-9} {
            set level [expr {max(0.0, ($time - 9.9e-9) / 1e-10)}]
        } elseif {$time <= $fall} {
            set level 1.0
        } else {
            set level [expr {max(0.0, 1.0 - ($time - $fall) / 1e-10)}]
        }
        lappend times $time
        lappend p2 [expr {1.2 * $level}]
        set value [expr {$time < 9.95e-9 ? 0.0 : 1.0 - exp(-($time - 9.95e-9) / 5e-9)}]
        if {$time > $fall} {
            set value [expr {$value + $kick * (1.0 - $level)}]
        }
        lappend v1 $value
    }
    list $times $p2 $v1
}

proc row_near {rows time} {
    foreach row $rows {
        if {abs([lindex $row 0] - $time) < 1e-6} {
            return [lindex $row 1]
        }
    }
    error "no row at $time ns"
}

test plots-1 {open-loop gain in dB and phase in degrees} -body {
    set rows [open_loop {{1 10} {1000 0} {0 -1}}]
    list [close_to [lindex $rows 0 1] 60 1e-9] [close_to [lindex $rows 0 2] 0 1e-9] \
        [close_to [lindex $rows 1 1] 0 1e-9] [close_to [lindex $rows 1 2] -90 1e-9]
} -result {1 1 1 1}

test plots-2 {phase unwrapped through -180 deg} -body {
    set reals [list [expr {cos(-170 * acos(-1) / 180)}] [expr {cos(-190 * acos(-1) / 180)}]]
    set imaginaries [list [expr {sin(-170 * acos(-1) / 180)}] [expr {sin(-190 * acos(-1) / 180)}]]
    set rows [open_loop [list {1 10} $reals $imaginaries]]
    list [close_to [lindex $rows 0 2] -170 1e-9] [close_to [lindex $rows 1 2] -190 1e-9]
} -result {1 1}

test plots-3 {zero gain fails} -body {
    open_loop {{1 10} {1 0} {0 0}}
} -returnCodes error -match glob -result {zero gain at 10 Hz}

test plots-4 {settling error of a known exponential, the p2 kick aligned away} -body {
    set short [packet_columns 30e-9 0.01]
    set long [packet_columns 100e-9 0.01]
    set rows [settling_error $short $long]
    set start [expr {0.5 * (1.0 - exp(-0.01))}]
    set final [expr {1.0 - exp(-18.02) + 0.005}]
    set expected [expr {100.0 * (exp(-16.01) - exp(-2.01)) / ($final - $start)}]
    list [close_to [row_near $rows 10.05] $expected 1e-6] \
        [close_to [lindex $rows end 0] 20.1 1e-6] \
        [close_to [expr {abs([lindex $rows end 1])}] [settling::error_pct $short $long] 1e-9]
} -result {1 1 1}

test plots-5 {short and long swapped fail} -body {
    settling_error [packet_columns 100e-9 0.01] [packet_columns 30e-9 0.01]
} -returnCodes error -result {the long phase ends before the short one}

test plots-6 {a run without a p2 pulse fails} -body {
    lassign [packet_columns 30e-9 0.0] times p2 v1
    settling_error [list $times [lrepeat [llength $times] 0.0] $v1] [packet_columns 100e-9 0.0]
} -returnCodes error -result {p2 never rises}

test plots-7 {common-mode step in percent of its peak, from the kick} -body {
    set times {}
    set offsets {}
    for {set i 0} {$i <= 300} {incr i} {
        set time [expr {$i * 1e-9}]
        lappend times $time
        lappend offsets [expr {$time < 100e-9 ? 0.0 : -0.02 * exp(-($time - 100e-9) / 50e-9)}]
    }
    set rows [cm_step [list $times $offsets] 100e-9]
    list [close_to [lindex $rows 0 0] 0 1e-6] [close_to [lindex $rows 0 1] -100 1e-9] \
        [close_to [row_near $rows 50] [expr {-100 * exp(-1)}] 1e-9] [llength $rows]
} -result {1 1 1 201}

test plots-8 {a common mode that never moves fails} -body {
    cm_step {{0 1e-7 2e-7} {0 0 0}} 100e-9
} -returnCodes error -result {the common mode never moves}

test plots-9 {a run that ends before the kick fails} -body {
    cm_step {{0 5e-8} {0 0.01}} 100e-9
} -returnCodes error -result {the run ends before the kick}

if {![info exists ::tests_from_runner]} {
    cleanupTests
}
