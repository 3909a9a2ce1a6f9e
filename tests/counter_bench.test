package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure counter.tcl]

test counter-figure-1 {count at the end of a testbench log} -body {
    counter::figure "case 0 code 3\nFAIL at 10 ns\nfailures = 2\nbench.sv:9: \$finish called\n" failures
} -result 2

test counter-figure-2 {the name alone is matched, not a longer one} -body {
    counter::figure "unknown_outputs = 0\nfailures = 5\n" failures
} -result 5

test counter-figure-3 {a log that stopped before the count} -body {
    counter::figure "case 0 code 3\n" failures
} -returnCodes error -match glob -result {*0 lines of failures*}

test counter-figure-4 {a garbled count} -body {
    counter::figure "failures = x\n" failures
} -returnCodes error -match glob -result {*not a count}

test counter-figure-5 {a negative count} -body {
    counter::figure "unknown_outputs = -1\n" unknown_outputs
} -returnCodes error -match glob -result {*not a count}

test counter-figure-6 {two counts} -body {
    counter::figure "failures = 0\nfailures = 3\n" failures
} -returnCodes error -match glob -result {*2 lines of failures*}

if {![info exists ::tests_from_runner]} {
    cleanupTests
}
