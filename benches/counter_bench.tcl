source [file join [pwd] measure counter.tcl]

proc fail {message {log {}}} {
    puts stderr $message
    if {$log ne {} && [file exists $log]} {
        set channel [open $log]
        set lines [split [read $channel] \n]
        close $channel
        puts stderr [join [lrange $lines end-20 end] \n]
    }
    exit 1
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# compile and run one testbench, and return its log
proc run {work name sources} {
    set image [file join $work $name.vvp]
    set log [file join $work $name.log]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources >& $log}]} {
        fail "$name does not compile" $log
    }
    if {[catch {exec vvp -n $image >& $log}]} {
        fail "$name stopped" $log
    }
    return [slurp $log]
}

set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join [pwd] build counter_bench]}]
file mkdir $work

set counter logic/offset_counter.sv
set model model/vigrel_model.sv
foreach path [list $counter $model benches/counter_tb.sv benches/counter_reset_tb.sv] {
    if {![file exists $path]} {
        fail "$path is missing"
    }
}

# the model in test mode with the counter, then the reset test
set bench_log [run $work counter_tb [list benches/counter_tb.sv $model $counter]]
set reset_log [run $work counter_reset_tb [list benches/counter_reset_tb.sv $counter]]
if {[catch {
    set failures [counter::figure $bench_log failures]
    set unknown [counter::figure $reset_log unknown_outputs]
} message]} {
    fail $message
}

foreach line [split $bench_log \n] {
    if {[string match "case *" $line] || [string match "FAIL *" $line]} {
        puts "# $line"
    }
}
puts "failures = $failures"
puts "unknown_outputs = $unknown"
