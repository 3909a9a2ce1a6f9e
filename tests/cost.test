package require tcltest 2.5
namespace import -force ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] measure cost.tcl]

# a run folder that started at start and wrote its last file after seconds
proc run_folder {path start seconds} {
    file mkdir $path
    foreach {name offset} [list run.log.cmd 0 run.sp 0 run.log $seconds] {
        set channel [open [file join $path $name] w]
        close $channel
        file mtime [file join $path $name] [expr {$start + $offset}]
    }
}

proc cost_tree {name layout} {
    set top [file join [temporaryDirectory] $name]
    file delete -force $top
    foreach {folder seconds} $layout {
        run_folder [file join $top {*}[split $folder /]] 1700000000 $seconds
    }
    return $top
}

test cost-1 {runs summed by bench, faults apart, most costly first} -body {
    set top [cost_tree cost1 {
        vigrel/spec/modulator_dc/tt 600
        vigrel/spec/modulator_dc/slow_cold 900
        vigrel/spec/ota1_ac/tt 30
        ota1/spec/ota1_block_loop/tt 12
        vigrel/faults/miller/run/spec/ota1_loop/tt 45
    }]
    cost::table $top
} -result {{vigrel modulator_dc 2 1500} {{vigrel fault miller} ota1_loop 1 45} {vigrel ota1_ac 1 30} {ota1 ota1_block_loop 1 12}}

test cost-2 {order follows the cost, not the names} -body {
    set top [cost_tree cost2 {
        a/spec/first/tt 10
        a/spec/second/tt 90
    }]
    set forward [lindex [cost::table $top] 0 1]
    set top [cost_tree cost2b {
        a/spec/first/tt 90
        a/spec/second/tt 10
    }]
    list $forward [lindex [cost::table $top] 0 1]
} -result {second first}

test cost-3 {markdown rows in minutes with the total} -body {
    set lines [split [cost::markdown {{vigrel modulator_dc 2 1500} {ota1 ota1_block_loop 1 12}}] \n]
    list [lindex $lines 2] [lindex $lines end]
} -result {{| vigrel | modulator_dc | 2 | 12.5 | 25.0 |} {| all | | | | 25.2 |}}

test cost-4 {a run folder without a command file fails} -body {
    set top [cost_tree cost4 {vigrel/spec/ota1_ac/tt 30}]
    file delete [file join $top vigrel spec ota1_ac tt run.log.cmd]
    cost::table $top
} -returnCodes error -match glob -result {*holds no .cmd file}

test cost-5 {no run folders fails} -body {
    set top [file join [temporaryDirectory] cost5]
    file mkdir $top
    cost::table $top
} -returnCodes error -match glob -result {no run folders under *}

if {![info exists ::tests_from_runner]} {
    cleanupTests
}
