package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure testmode.tcl]

# clk, rst and bit as wrdata columns: rst falling 10.5 ns after the second
# rising clk edge, bit changing 20 ns after each rising edge from the
# sequence given

proc test_columns {vdd clocks sequence} {
    set period 488.28125e-9
    set times {}
    set clk {}
    set rst {}
    set bit {}
    set level 0
    for {set cycle 0} {$cycle < $clocks} {incr cycle} {
        set base [expr {$cycle * $period}]
        foreach offset {0 1e-9 20e-9 21e-9 244e-9 245e-9} clock {0 1 1 1 1 0} {
            set time [expr {$base + $offset}]
            if {$offset == 21e-9 && $cycle >= 2} {
                set level [lindex $sequence [expr {($cycle - 2) % [llength $sequence]}]]
            }
            lappend times $time
            lappend clk [expr {$clock * $vdd}]
            lappend rst [expr {$cycle == 0 || ($cycle == 1 && $offset < 20e-9) ? $vdd : 0.0}]
            lappend bit [expr {$level * $vdd}]
        }
    }
    return [list $times $clk $rst $bit]
}

test testmode-events-1 {edges in time order, rst by its fall alone} -body {
    set events [testmode::events [test_columns 1.2 3 {1}] 1.2]
    lmap event [lrange $events 0 6] {lrange $event 1 2}
} -result {{clk 0} {bit 0} {clk 1} {clk 0} {clk 1} {rst 0} {clk 0}}

test testmode-events-2 {crossing time interpolated at vdd/2} -body {
    set events [testmode::events [test_columns 1.2 3 {1}] 1.2]
    format %.3f [lindex [lsearch -inline -index 1 -exact $events rst] 0]
} -result 498.781

test testmode-events-3 {rst that never falls} -body {
    lassign [test_columns 1.2 3 {1}] times clk rst bit
    testmode::events [list $times $clk [lmap value $rst {expr {1.2}}] $bit] 1.2
} -returnCodes error -match glob -result {rst must fall once*}

test testmode-events-4 {clk that never runs} -body {
    lassign [test_columns 1.2 3 {1}] times clk rst bit
    testmode::events [list $times [lmap value $clk {expr {0.0}}] $rst $bit] 1.2
} -returnCodes error -match glob -result {clk does not run}

test testmode-replay-1 {every fourth bit 1 gives -1024} -setup {
    set work [makeDirectory replay1]
} -body {
    set events [testmode::events [test_columns 1.2 4175 {1 0 0 0}] 1.2]
    testmode::code [testmode::replay $root $work $events]
} -cleanup {
    removeDirectory replay1
} -result -1024

test testmode-replay-2 {all ones give +2048, three quarters +1024} -setup {
    set work [makeDirectory replay2]
} -body {
    list [testmode::code [testmode::replay $root $work [testmode::events [test_columns 1.2 4175 {1}] 1.2]]] \
        [testmode::code [testmode::replay $root $work [testmode::events [test_columns 1.2 4175 {1 1 0 1}] 1.2]]]
} -cleanup {
    removeDirectory replay2
} -result {2048 1024}

test testmode-replay-3 {a run too short for a count} -setup {
    set work [makeDirectory replay3]
} -body {
    testmode::code [testmode::replay $root $work [testmode::events [test_columns 1.2 400 {1}] 1.2]]
} -cleanup {
    removeDirectory replay3
} -returnCodes error -match glob -result {the count did not finish*}

test testmode-code-1 {garbled code line} -body {
    testmode::code "clocks = 4170\ncode = x\n"
} -returnCodes error -match glob -result {the count did not finish*}

if {![info exists ::tests_from_runner]} {
    cleanupTests
}
