# core-minutes by bench from the run folders of a signoff run
#   tclsh measure/cost.tcl [build/signoff]

namespace eval cost {}

# a run folder is one ngspice thread or one command bench: seconds from its
# first .cmd file to the last file written
proc cost::run_seconds {folder} {
    set starts {}
    set ends {}
    foreach path [glob -nocomplain -types f -directory $folder *] {
        lappend ends [file mtime $path]
        if {[string match *.cmd $path]} {
            lappend starts [file mtime $path]
        }
    }
    if {[llength $starts] == 0} {
        error "$folder holds no .cmd file"
    }
    expr {[tcl::mathfunc::max {*}$ends] - [tcl::mathfunc::min {*}$starts]}
}

# run folders of every configuration, faults included, as {group bench folder}
proc cost::runs {top} {
    set runs {}
    foreach config [lsort [glob -nocomplain -types d -directory $top *]] {
        set name [file tail $config]
        foreach bench [lsort [glob -nocomplain -types d -directory [file join $config spec] *]] {
            foreach run [lsort [glob -nocomplain -types d -directory $bench *]] {
                lappend runs [list $name [file tail $bench] $run]
            }
        }
        foreach fault [lsort [glob -nocomplain -types d -directory [file join $config faults] *]] {
            set group "$name fault [file tail $fault]"
            foreach bench [lsort [glob -nocomplain -types d -directory [file join $fault run spec] *]] {
                foreach run [lsort [glob -nocomplain -types d -directory $bench *]] {
                    lappend runs [list $group [file tail $bench] $run]
                }
            }
        }
    }
    if {[llength $runs] == 0} {
        error "no run folders under $top"
    }
    return $runs
}

# rows {group bench runs seconds}, most costly first
proc cost::table {top} {
    set totals [dict create]
    foreach run [runs $top] {
        lassign $run group bench folder
        set key [list $group $bench]
        dict update totals $key entry {
            if {![info exists entry]} {
                set entry {0 0}
            }
            lassign $entry count seconds
            set entry [list [incr count] [expr {$seconds + [run_seconds $folder]}]]
        }
    }
    set rows {}
    dict for {key entry} $totals {
        lappend rows [concat $key $entry]
    }
    lsort -integer -decreasing -index 3 $rows
}

proc cost::markdown {rows} {
    set lines [list "| configuration | bench | runs | minutes a run | core-minutes |" "|---|---|---|---|---|"]
    set total 0
    foreach row $rows {
        lassign $row group bench count seconds
        lappend lines [format "| %s | %s | %d | %.1f | %.1f |" $group $bench $count \
            [expr {$seconds / 60.0 / $count}] [expr {$seconds / 60.0}]]
        incr total $seconds
    }
    lappend lines [format "| all | | | | %.1f |" [expr {$total / 60.0}]]
    join $lines \n
}

if {[info exists argv0] && [file tail $argv0] eq "cost.tcl"} {
    set top [expr {[llength $argv] ? [lindex $argv 0] : "build/signoff"}]
    if {[catch {puts [cost::markdown [cost::table $top]]} message]} {
        puts stderr "cost: $message"
        exit 1
    }
}
