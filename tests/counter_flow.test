package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow figures.tcl]

# worst slack of the corners

test flow-worst-1 {lowest slack, slow corner first} -body {
    counter_flow::worst {setup_slow 1.25 setup_fast 3.5}
} -result 1.25

test flow-worst-2 {lowest slack, fast corner first} -body {
    counter_flow::worst {setup_fast 3.5 setup_slow 1.25}
} -result 1.25

test flow-worst-3 {a negative slack wins in either order} -body {
    list [counter_flow::worst {hold_slow -0.02 hold_fast 0.4}] \
        [counter_flow::worst {hold_fast 0.4 hold_slow -0.02}]
} -result {-0.02 -0.02}

test flow-worst-4 {no corners} -body {
    counter_flow::worst {}
} -returnCodes error -match glob -result {no corner*}

test flow-worst-5 {a garbled slack} -body {
    counter_flow::worst {setup_slow 1.2 setup_fast INFx}
} -returnCodes error -match glob -result {*not a number}

test flow-worst-6 {an untimed corner} -body {
    counter_flow::worst {setup_slow 1e30 setup_fast 2.0}
} -returnCodes error -match glob -result {*no path was timed}

# klayout deck's error count

test flow-drc-1 {count at the end of the log} -body {
    counter_flow::drc_errors "M1.a: 0\nM1.b: 3\nNumber of DRC errors: 3\nRuntime in seconds: 2.2\n"
} -result 3

test flow-drc-2 {log without a count} -body {
    counter_flow::drc_errors "M1.a: 0\nM1.b: 3\n"
} -returnCodes error -match glob -result {*no single error count}

test flow-drc-3 {garbled count} -body {
    counter_flow::drc_errors "Number of DRC errors: many\n"
} -returnCodes error -match glob -result {*no single error count}

test flow-drc-4 {two counts} -body {
    counter_flow::drc_errors "Number of DRC errors: 0\nNumber of DRC errors: 2\n"
} -returnCodes error -match glob -result {*no single error count}

# figures written by the timing run

test flow-figures-1 {names and numbers} -body {
    counter_flow::read_figures "setup_slow 201.8\nhold_fast 0.13\nrouter_markers 0\n"
} -result {setup_slow 201.8 hold_fast 0.13 router_markers 0}

test flow-figures-2 {a line without a number} -body {
    counter_flow::read_figures "setup_slow 201.8\nhold_fast\n"
} -returnCodes error -match glob -result {*not a name and a number}

test flow-figures-3 {a word in place of a number} -body {
    counter_flow::read_figures "setup_slow slack\n"
} -returnCodes error -match glob -result {*not a name and a number}

if {![info exists ::tests_from_runner]} {
    cleanupTests
}
