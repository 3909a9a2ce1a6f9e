source [file join [file dirname [info script]] figures.tcl]

proc fail {message {log {}}} {
    puts stderr $message
    if {$log ne {} && [file exists $log]} {
        set channel [open $log]
        set lines [split [read $channel] \n]
        close $channel
        puts stderr [join [lrange $lines end-30 end] \n]
    }
    exit 1
}

set root [pwd]
set work [file join $root build counter_flow]
file delete -force $work
file mkdir $work
if {![info exists env(FLOW_HOME)]} {
    fail "FLOW_HOME is not set"
}
set env(COUNTER_ROOT) $root
set started [clock seconds]

# stock flow, two threads
set log [file join $work flow.log]
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work NUM_CORES=2]
if {[catch {exec {*}$make finish >& $log}]} {
    fail "the stock flow stopped" $log
}
set results [file join $work results ihp-sg13g2 offset_counter base]
set gds [file join $results 6_final.gds]
set odb [file join $results 6_final.odb]

# kit deck on one thread, without its global density rules, which judge
# the whole chip after its fill
set drc_log [file join $work drc.log]
set deck [file join $env(FLOW_HOME) platforms ihp-sg13g2 drc sg13g2_minimal.lydrc]
if {[catch {exec klayout -zz -rd in_gds=$gds -rd report_file=[file join $work drc.lyrdb] \
        -rd densityRules=false -rd threads=1 -r $deck >& $drc_log}]} {
    fail "the DRC run stopped" $drc_log
}
set channel [open $drc_log]
set drc_text [read $channel]
close $channel
if {[catch {counter_flow::drc_errors $drc_text} drc_count]} {
    fail $drc_count $drc_log
}

# timing at both corners with the derate, area and router markers
set env(COUNTER_ODB) $odb
set env(COUNTER_FIGURES) [file join $work figures.txt]
set sta_log [file join $work timing.log]
if {[catch {exec openroad -no_init -no_splash -exit -threads 2 \
        [file join $root flow timing.tcl] >& $sta_log}]} {
    fail "the timing run stopped" $sta_log
}
set channel [open $env(COUNTER_FIGURES)]
set text [read $channel]
close $channel
if {[catch {
    set figures [counter_flow::read_figures $text]
    set setup [counter_flow::worst [dict filter $figures key setup_*]]
    set hold [counter_flow::worst [dict filter $figures key hold_*]]
    foreach name {setup_slow setup_fast hold_slow hold_fast die_area_um2 core_area_um2 cell_area_um2 router_markers} {
        if {![dict exists $figures $name]} {
            error "the timing run gave no $name"
        }
    }
} message]} {
    fail $message $sta_log
}

dict for {name value} $figures {
    puts "# $name $value"
}
puts "# klayout drc errors $drc_count"
puts "# wall time [expr {[clock seconds] - $started}] s"
puts "setup_slack_ns = [format %.3f $setup]"
puts "hold_slack_ns = [format %.3f $hold]"
puts "route_violations = [expr {[dict get $figures router_markers] + $drc_count}]"
puts "core_area_um2 = [format %.1f [dict get $figures core_area_um2]]"
puts "die_area_um2 = [format %.1f [dict get $figures die_area_um2]]"
