source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval testmode {}

# threshold crossings of clk, rst and bit as "time_ns name level", in time
# order; the replay starts in reset, so rst gives only its edges
proc testmode::events {columns vdd} {
    lassign $columns times clk rst bit
    set threshold [expr {$vdd / 2.0}]
    set events {}
    foreach name {clk rst bit} values [list $clk $rst $bit] {
        if {$name ne "rst"} {
            lappend events [list 0.0 $name [expr {[lindex $values 0] > $threshold}]]
        }
        foreach {direction level} {rise 1 fall 0} {
            foreach crossing [wrdata::crossings $times $values $threshold $direction] {
                lappend events [list [expr {[lindex $crossing 0] * 1e9}] $name $level]
            }
        }
    }
    set events [lsort -real -index 0 $events]

    set resets [lsearch -all -inline -index 1 -exact $events rst]
    set falls [lsearch -all -inline -index 2 -exact $resets 0]
    if {[llength $falls] != 1 || [lindex $resets end 2] != 0} {
        error "rst must fall once and stay low"
    }
    if {[llength [lsearch -all -index 1 -exact $events clk]] < 3} {
        error "clk does not run"
    }
    return $events
}

# replay the events through the counter in icarus and return its log
proc testmode::replay {root work events} {
    set path [file join $work testmode_events.txt]
    set channel [open $path w]
    foreach event $events {
        puts $channel [format "%.4f %s %d" {*}$event]
    }
    close $channel

    set image [file join $work testmode_tb.vvp]
    set log [file join $work testmode_tb.log]
    set sources [list [file join $root benches testmode_tb.sv] [file join $root logic offset_counter.sv]]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources >& $log}]} {
        error "the replay testbench does not compile: [testmode::tail $log]"
    }
    if {[catch {exec vvp -n $image +events=$path >& $log}]} {
        error "the replay stopped: [testmode::tail $log]"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return $text
}

proc testmode::tail {path} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return [join [lrange $lines end-5 end] \n]
}

# code of a finished count, in counts
proc testmode::code {log} {
    if {![regexp -line {^code = (-?\d+)$} $log -> code]} {
        error "the count did not finish: [string trim $log]"
    }
    return $code
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set work $env(SIGNOFF_DIR)
    set vdd $env(SIGNOFF_VDD)
    set columns [wrdata::read [file join $work bits_testmode.txt] 4]
    set log [testmode::replay $root $work [testmode::events $columns $vdd]]
    regexp -line {^clocks = (\d+)$} $log -> clocks
    puts "# $clocks clocks after reset"
    set code [testmode::code $log]
    puts "offset_code = $code"
    puts [format "offset_mv = %.3f" [expr {$code * 600.0 / 2048}]]
}
