package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure step.tcl]
set post [file join $root measure post.tcl]

if {![info exists ::tests_from_runner]} {
    set scratch [file join /tmp step-tests-[pid]]
    file mkdir $scratch
    configure -tmpdir $scratch
}

# step runs in ngspice wrdata layout: time, left plates, output, on a 0.5 ns
# grid to 800 ns; the plates fall from 0.6 to -0.6 V between 50 and 51 ns, so
# the packet starts at 50.5 ns

set packet 50.5e-9

proc plates {time} {
    if {$time <= 50e-9} {
        return 0.6
    }
    if {$time >= 51e-9} {
        return -0.6
    }
    expr {0.6 - 1.2 * ($time - 50e-9) / 1e-9}
}

proc step_file {path output} {
    set channel [open $path w]
    puts $channel " time              plates            vod              "
    for {set k 0} {$k <= 1600} {incr k} {
        set time [expr {$k * 0.5e-9}]
        puts $channel [format " %.10e % .10e % .10e " $time [plates $time] [{*}$output $time]]
    }
    close $channel
    return $path
}

# exponential from the packet: final - step * share * exp(-(t - packet) / tau)
proc decaying {final step share tau time} {
    if {$time < $::packet} {
        return [expr {$final - $step}]
    }
    expr {$final - $step * $share * exp(-($time - $::packet) / $tau)}
}

# wrong-way kick to kick volts within 1 ns, ramps toward the final value at
# each slope (V/s) for its time, then an exponential of tau that continues
# the last slope; start at 0
proc slewing {final kick ramps tau time} {
    set sense [expr {$final > 0 ? 1.0 : -1.0}]
    if {$time <= $::packet} {
        return 0.0
    }
    set top [expr {-$sense * $kick}]
    set mark [expr {$::packet + 1e-9}]
    if {$time <= $mark} {
        return [expr {$top * ($time - $::packet) / 1e-9}]
    }
    set value $top
    foreach {slope length} $ramps {
        if {$time <= $mark + $length} {
            return [expr {$value + $sense * $slope * ($time - $mark)}]
        }
        set value [expr {$value + $sense * $slope * $length}]
        set mark [expr {$mark + $length}]
    }
    set slope [lindex $ramps end-1]
    expr {$final - $sense * $slope * $tau * exp(-($time - $mark) / $tau)}
}

# the exponential of slewing takes over where the output is slope * tau short
# of the final value
proc ramps_to {final kick slope tau} {
    expr {(abs($final) + $kick - $slope * $tau) / $slope}
}

proc scratch_dir {name} {
    set dir [file join [temporaryDirectory] $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc run_post {dir} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set ::env(SIGNOFF_DIR) $dir
    set status [catch {exec [info nameofexecutable] $::post loop 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    list $status $output
}

proc printed {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return "missing $name"
    }
    return $value
}

# 20 mV step: output step 6.7 mV, 0.3 of it decaying with 15 ns
proc small_file {dir} {
    step_file [file join $dir step_small.txt] {decaying -0.0066667 -0.0066667 0.3 15e-9}
}

# 0.4 V step: kick 0.3 V, 20 V/us, then 10 ns
proc large_file {dir} {
    set tau 10e-9
    set length [ramps_to -0.4 0.3 20e6 $tau]
    step_file [file join $dir step_large.txt] [list slewing -0.4 0.3 [list 20e6 $length] $tau]
}

test step-1 {exponential with known tau and intercept} -body {
    set dir [scratch_dir step1]
    set small [step::small [wrdata::read [small_file $dir] 3] 1e-2 1e-4]
    list [near [dict get $small tau] 15e-9 1e-3] [near [dict get $small intercept] 0.3 1e-3] \
        [expr {[dict get $small residual] < 1e-3}]
} -result {1 1 1}

test step-2 {exponential approaching from above has a negative intercept} -body {
    set dir [scratch_dir step2]
    set path [step_file [file join $dir step_small.txt] {decaying -0.0066667 -0.0066667 -0.05 7e-9}]
    set small [step::small [wrdata::read $path 3] 1e-2 1e-4]
    list [near [dict get $small tau] 7e-9 1e-3] [near [dict get $small intercept] -0.05 1e-3]
} -result {1 1}

test step-3 {ramp after the kick, then an exponential} -body {
    set dir [scratch_dir step3]
    set large [step::large [wrdata::read [large_file $dir] 3] 1e-2 1e-4]
    set length [ramps_to -0.4 0.3 20e6 10e-9]
    list [near [dict get $large slew] 20e6 1e-3] [near [dict get $large kick_share] 0.25 1e-3] \
        [near [dict get $large tau] 10e-9 1e-3] \
        [near [dict get $large intercept] [expr {0.5 * exp((1e-9 + $length) / 10e-9)}] 2e-3] \
        [dict get $large overshoot]
} -result {1 1 1 1 0.0}

test step-4 {rising packet gives the same figures} -body {
    set dir [scratch_dir step4]
    set tau 10e-9
    set length [ramps_to 0.4 0.3 20e6 $tau]
    set path [step_file [file join $dir step_large.txt] [list slewing 0.4 0.3 [list 20e6 $length] $tau]]
    set large [step::large [wrdata::read $path 3] 1e-2 1e-4]
    list [near [dict get $large slew] 20e6 1e-3] [near [dict get $large kick_share] 0.25 1e-3] \
        [near [dict get $large tau] 10e-9 1e-3]
} -result {1 1 1}

test step-5 {largest slope found whether it comes first or last} -body {
    set dir [scratch_dir step5]
    set tau 5e-9
    set slews {}
    foreach ramps {{30e6 10e-9 15e6} {15e6 10e-9 30e6}} {
        lassign $ramps first length second
        set rest [expr {(0.4 + 0.3 - $first * $length - $second * $tau) / $second}]
        set path [step_file [file join $dir step_large.txt] \
            [list slewing -0.4 0.3 [list $first $length $second $rest] $tau]]
        lappend slews [near [dict get [step::large [wrdata::read $path 3] 1e-2 1e-4] slew] 30e6 1e-3]
    }
    return $slews
} -result {1 1}

test step-6 {largest kick found whether it comes first or last} -body {
    list [lindex [step::kick {1.0 1.2 1.1 1.5 0.5 0.0}] 0] [lindex [step::kick {1.0 1.5 1.1 1.2 0.5 0.0}] 0]
} -result {0.5 0.5}

test step-7 {largest overshoot found whether it comes first or last} -body {
    list [step::overshoot {1.0 0.5 -0.02 0.01 -0.05 0.0} 0] [step::overshoot {1.0 0.5 -0.05 0.01 -0.02 0.0} 0]
} -result {{0.05 4} {0.05 2}}

# two decays: 0.3 with 15 ns and 2 with 6 ns
proc two_decaying {time} {
    if {$time < $::packet} {
        return 0.0
    }
    set x [expr {$time - $::packet}]
    expr {-0.0066667 + 0.0066667 * (0.3 * exp(-$x / 15e-9) + 2.0 * exp(-$x / 6e-9))}
}

test step-11 {lower decade fit finds the slow decay under a fast one} -body {
    set dir [scratch_dir step11]
    set small [step::small [wrdata::read [step_file [file join $dir step_small.txt] two_decaying] 3] 1e-2 1e-4]
    lassign [dict get $small late] tau intercept residual
    list [near $tau 15e-9 1e-3] [near $intercept 0.3 5e-3] [expr {$residual < 1e-3}] \
        [expr {[dict get $small residual] > 10 * $residual}]
} -result {1 1 1 1}

test step-8 {an error that settles to an offset after the window fails} -body {
    set dir [scratch_dir step8]
    set columns [wrdata::read [small_file $dir] 3]
    lassign $columns times plates values
    set shifted {}
    foreach value [lrange $values 0 end-1] {
        lappend shifted [expr {$value - 0.0066667e-3}]
    }
    lappend shifted [lindex $values end]
    step::small [list $times $plates $shifted] 1e-2 1e-4
} -returnCodes error -result {the error falls under 1e-4 of the step only in the last half of the run}

test step-9 {a run too short to settle fails} -body {
    set dir [scratch_dir step9]
    set path [step_file [file join $dir step_small.txt] {decaying -0.0066667 -0.0066667 0.3 150e-9}]
    step::small [wrdata::read $path 3] 1e-2 1e-4
} -returnCodes error -result {the error falls under 1e-4 of the step only in the last half of the run}

test step-10 {plates that do not step fail} -body {
    set columns [wrdata::read [small_file [scratch_dir step10]] 3]
    lassign $columns times plates values
    step::small [list $times [lrepeat [llength $times] 0.6] $values] 1e-2 1e-4
} -returnCodes error -result {the left plates do not step}

test post-loop-1 {loop kind prints the known figures} -body {
    set dir [scratch_dir postloop1]
    small_file $dir
    large_file $dir
    lassign [run_post $dir] status output
    list $status [near [printed $output decay_tau_ns] 15.0 1e-3] [near [printed $output decay_intercept] 0.3 1e-3] \
        [near [printed $output slew_v_per_us] 20.0 1e-3] [near [printed $output kick_share] 0.25 1e-3] \
        [near [printed $output slewed_tau_ns] 10.0 1e-3] [near [printed $output decay_late_tau_ns] 15.0 1e-3] \
        [near [printed $output slewed_late_tau_ns] 10.0 1e-3]
} -result {0 1 1 1 1 1 1 1}

# 20 mV step ringing at 20 MHz inside its 15 ns decay
proc ringing {time} {
    if {$time < $::packet} {
        return 0.0
    }
    set x [expr {$time - $::packet}]
    expr {-0.0066667 + 0.0066667 * 0.3 * exp(-$x / 15e-9) * cos(2.0 * acos(-1.0) * 20e6 * $x)}
}

test post-loop-4 {a ringing step prints a note and no fit, the other figures still} -body {
    set dir [scratch_dir postloop4]
    step_file [file join $dir step_small.txt] ringing
    large_file $dir
    lassign [run_post $dir] status output
    list $status [string match "*note: no decay figures: the error rings down to * of the step inside the window*" $output] \
        [printed $output decay_tau_ns] [near [printed $output slew_v_per_us] 20.0 1e-3] \
        [near [printed $output slewed_tau_ns] 10.0 1e-3]
} -result {0 1 {missing decay_tau_ns} 1 1}

# 20 mV step whose fast part carries it across zero inside the window, then
# a 10 ns decay from below
proc rings_then_decays {time} {
    if {$time < $::packet} {
        return 0.0
    }
    set x [expr {$time - $::packet}]
    expr {-0.0066667 + 0.0066667 * (0.5 * exp(-$x / 4e-9) - 0.06 * exp(-$x / 10e-9))}
}

test step-12 {a step that crosses zero early in the window is fitted on its tail} -body {
    set dir [scratch_dir step12]
    set path [step_file [file join $dir step_small.txt] rings_then_decays]
    set small [step::small [wrdata::read $path 3] 1e-2 1e-4]
    lassign [dict get $small late] late_tau late_intercept
    list [near [dict get $small tau] 10e-9 0.1] [near $late_tau 10e-9 0.02] \
        [expr {[dict get $small intercept] < 0 && $late_intercept < 0}]
} -result {1 1 1}

test post-loop-2 {missing small step fails} -body {
    set dir [scratch_dir postloop2]
    large_file $dir
    lassign [run_post $dir] status output
    list $status [string match "*cannot read*step_small.txt*" $output]
} -result {1 1}

test post-loop-3 {garbled large step fails} -body {
    set dir [scratch_dir postloop3]
    small_file $dir
    set path [large_file $dir]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set lines [lreplace $lines 300 300 " 1.4950000000e-07 -6.0000000000e-01 -3.99x0000000e-01 "]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    lassign [run_post $dir] status output
    list $status [string match "*not a number*" $output]
} -result {1 1}

if {![info exists ::tests_from_runner]} {
    cleanupTests
}
