package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure agreement.tcl]

if {![info exists ::tests_from_runner]} {
    set scratch [file join /tmp agreement-tests-[pid]]
    file mkdir $scratch
    configure -tmpdir $scratch
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# one packet on a 0.25 ns grid to 600 ns: clk falls at 244.5 ns and rises at
# 480.5 ns (50 %), p2 is high from 255.25 to 482.25 ns, the DAC phase rises
# at 257.25 ns on the named line, and v1 settles by 0.4 V with 15 ns from it
proc edge {time at} {
    expr {$time <= $at - 0.25e-9 ? 0.0 : ($time >= $at + 0.25e-9 ? 1.2 : 1.2 * ($time - $at + 0.25e-9) / 0.5e-9)}
}

proc packet {dac_line} {
    set columns [lrepeat 6 {}]
    for {set k 0} {$k <= 2400} {incr k} {
        set time [expr {$k * 0.25e-9}]
        set clk [expr {1.2 - [edge $time 244.5e-9] + [edge $time 480.5e-9]}]
        set p2 [expr {[edge $time 255.25e-9] - [edge $time 482.25e-9]}]
        set dac [edge $time 257.25e-9]
        set v1 [expr {$time < 257.25e-9 ? 0.0 : 0.4 * (1.0 - exp(-($time - 257.25e-9) / 15e-9))}]
        set row [list $time $clk $p2 [expr {$dac_line eq "dn" ? $dac : 0.0}] \
            [expr {$dac_line eq "dp" ? $dac : 0.0}] $v1]
        for {set i 0} {$i < 6} {incr i} {
            lset columns $i end+1 [lindex $row $i]
        }
    }
    return $columns
}

test agreement-1 {packet edges and values} -body {
    set run [agreement::phase [packet dn]]
    list [near [dict get $run dac] 257.25e-9 1e-12] [near [dict get $run fall] 482.25e-9 1e-12] \
        [near [dict get $run clock_fall] 244.5e-9 1e-12] [near [dict get $run clock_rise] 480.5e-9 1e-12] \
        [near [dict get $run start] 0.0 1e-12] \
        [near [dict get $run end] [expr {0.4 * (1.0 - exp(-225e-9 / 15e-9))}] 1e-9]
} -result {1 1 1 1 1 1}

test agreement-2 {dp rising serves as well as dn} -body {
    near [dict get [agreement::phase [packet dp]] dac] 257.25e-9 1e-12
} -result 1

test agreement-3 {no DAC phase inside the packet fails} -body {
    agreement::phase [packet none]
} -returnCodes error -result {neither dn nor dp rises inside the packet}

test agreement-4 {value inside the run, and outside it failing} -body {
    set run [agreement::phase [packet dn]]
    list [near [agreement::value_at $run 287.25e-9] [expr {0.4 * (1.0 - exp(-2.0))}] 1e-5] \
        [catch {agreement::value_at $run 700e-9}]
} -result {1 1}

test agreement-5 {cut at the last time the share reaches the aim, either sign} -body {
    set grid {}
    set falling {}
    set overshoot {}
    for {set k 1} {$k <= 2000} {incr k} {
        set time [expr {$k * 0.1e-9}]
        lappend grid $time
        lappend falling [expr {0.3 * exp(-$time / 15e-9)}]
        lappend overshoot [expr {-1.6 * exp(-$time / 15e-9)}]
    }
    list [near [agreement::cut_time $grid $falling 1e-3] [expr {15e-9 * log(300.0)}] 0.1e-9] \
        [near [agreement::cut_time $grid $overshoot 1e-3] [expr {15e-9 * log(1600.0)}] 0.1e-9] \
        [catch {agreement::cut_time $grid $falling 1e-9}]
} -result {1 1 1}

test agreement-6 {largest disagreement found in either order} -body {
    set points {{-0.005 -0.0052} {-0.001 -0.0008}}
    lassign [agreement::compare $points 1e-7 30] - first
    lassign [agreement::compare [lreverse $points] 1e-7 30] - second
    list [near $first 20.0 1e-9] [near $second 20.0 1e-9]
} -result {1 1}

test agreement-7 {points within 30 times the drift are left out} -body {
    lassign [agreement::compare {{-0.005 -0.0052} {2e-5 1e-5}} 1e-6 30] verdicts worst
    lassign [agreement::compare {{2e-5 1e-5}} 1e-6 30] - none
    list [lindex $verdicts 1 1] [near $worst 4.0 1e-9] $none
} -result {0 1 {}}

test agreement-8 {missing run file fails} -body {
    agreement::phase [wrdata::read [file join [temporaryDirectory] no_phase.txt] 6]
} -returnCodes error -match glob -result {cannot read *}

if {![info exists ::tests_from_runner]} {
    cleanupTests
}
