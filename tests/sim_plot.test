package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# a copy of the case run folder and a PATH that holds tclsh alone
proc sim_case {} {
    set work [makeDirectory sim_plot]
    file delete -force [file join $work tt]
    file copy [file join $::root tests cases sim_run tt] $work
    set bin [file join $work bin]
    file mkdir $bin
    if {![file exists [file join $bin tclsh]]} {
        file link -symbolic [file join $bin tclsh] [info nameofexecutable]
    }
    list $work $bin
}

proc plot_step {bin args} {
    set saved $::env(PATH)
    set ::env(PATH) $bin
    try {
        set code [catch {exec [file join $bin tclsh] [file join $::root model plots.tcl] sim {*}$args 2>@1} output]
    } finally {
        set ::env(PATH) $saved
    }
    list $code $output
}

test sim_plot-1 {no gnuplot: a clear message, the SNDR named, no picture and the spectrum kept} -body {
    lassign [sim_case] work bin
    set before [file size [file join $work tt spectrum.txt]]
    lassign [plot_step $bin $work [file join $work tt]] code output
    list $code [string match "*gnuplot is not installed*" $output] [string match "*SNDR 80.25 dB at tt*" $output] \
        [file exists [file join $work model_spectrum_tt.png]] [expr {[file size [file join $work tt spectrum.txt]] == $before}]
} -result {0 1 1 0 1}

test sim_plot-2 {no gnuplot and no spectrum file: fails} -body {
    lassign [sim_case] work bin
    file delete [file join $work tt spectrum.txt]
    lassign [plot_step $bin $work [file join $work tt]] code output
    list $code [string match "*no *spectrum.txt*" $output]
} -result {1 1}

test sim_plot-3 {no gnuplot and a log without sndr_db: fails} -body {
    lassign [sim_case] work bin
    set channel [open [file join $work tt command.log] w]
    puts $channel "sndr_db = garbled"
    close $channel
    lassign [plot_step $bin $work [file join $work tt]] code output
    list $code [string match "*holds no sndr_db*" $output]
} -result {1 1}

if {![info exists ::tests_from_runner]} {
    cleanupTests
}
