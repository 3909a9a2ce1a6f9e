package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure datasheet.tcl]
set kept [file join $root tests cases]

proc row_cells {text name} {
    set lines [split $text \n]
    set at [lsearch -exact $lines "   * - $name"]
    if {$at < 0} {
        return "no row $name"
    }
    set cells {}
    foreach line [lrange $lines [expr {$at + 1}] [expr {$at + 7}]] {
        lappend cells [string trim [string range $line 7 end]]
    }
    return $cells
}

proc sheet {} {
    datasheet::table [datasheet::specs [file join $::kept datasheet_rows.toml]] \
        [datasheet::values [file join $::kept datasheet_values.csv]]
}

test datasheet-1 {least, typical and greatest of three corners} -body {
    row_cells [sheet] gain
} -result {64.75 70.5 72.25 {at least 60} dB {extracted ota1} ota1_ac}

test datasheet-2 {a quoted place with a comma reads as one field} -body {
    lrange [row_cells [sheet] spread] 0 3
} -result {-1.25 - 1.5 {at least -3 at most 3}}

test datasheet-3 {a row with no values is printed as not run} -body {
    lrange [row_cells [sheet] missing] 0 3
} -result {{not run} {} {} {at least 78 (stretch)}}

test datasheet-4 {only spec blocks are rows} -body {
    llength [datasheet::specs [file join $kept datasheet_rows.toml]]
} -result 3

test datasheet-5 {a value that is no number fails} -body {
    set path [makeFile "row,where,value,unit,netlist\ngain,tt,abc,dB,schematic\n" garbled.csv]
    datasheet::values $path
} -returnCodes error -match glob -result {*abc is not a number*}

test datasheet-6 {a missing file fails} -body {
    datasheet::values [file join $kept no_such_values.csv]
} -returnCodes error -match glob -result {couldn't open*}

test datasheet-7 {a file without the header fails} -body {
    set path [makeFile "gain,tt,70,dB,schematic\n" headless.csv]
    datasheet::values $path
} -returnCodes error -match glob -result {*does not start with the values header}

test datasheet-8 {Markdown rows carry the same cells} -body {
    set specs [datasheet::specs [file join $kept datasheet_rows.toml]]
    set rows [datasheet::values [file join $kept datasheet_values.csv]]
    set lines [datasheet::markdown $specs $rows]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2]
} -result {{| row | min | typ (tt) | max | limit | unit | view | bench |} |---|---|---|---|---|---|---|---| {| gain | 64.75 | 70.5 | 72.25 | at least 60 | dB | extracted ota1 | ota1_ac |}}

if {![info exists ::tests_from_runner]} {
    cleanupTests
}
