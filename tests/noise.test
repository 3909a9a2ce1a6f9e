package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set kept [file join $root tests cases]

proc ngspice_figures {deck names} {
    set status [catch {exec ngspice -b $deck 2>@1} output]
    set figures {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
            error "ngspice printed no $name (status $status)"
        }
        dict set figures $name $value
    }
    return $figures
}

# (1.5 pF + 150 fF + 50 fF)/1.5 pF; the summing-node plate of the right-plate
# coupling counts in full because the source holds that node
test referral-1 {ideal branch gives (Cs1 + Crp)/Cs1} -body {
    set figures [ngspice_figures [file join $kept referral_ideal.sp] {referral cs1_ff}]
    expr {abs([dict get $figures referral] - 1.13333) < 0.005}
} -result 1

test referral-2 {charge a clock of the input step gives Cs1} -body {
    set figures [ngspice_figures [file join $kept referral_ideal.sp] {referral cs1_ff}]
    expr {abs([dict get $figures cs1_ff] - 1500.0) < 15.0}
} -result 1

test referral-3 {a deck that cannot run fails} -body {
    ngspice_figures [file join $kept missing_referral.sp] {referral cs1_ff}
} -returnCodes error -match glob -result {ngspice printed no referral*}

# one-pole loop read through the plate's switch: (pi/2) fc fp/(fc + fp),
# less the 0.02 MHz above the sweep
test noise-bandwidth-1 {closed loop through a plate pole gives its known bandwidth} -body {
    set figures [ngspice_figures [file join $kept noise_bw_loop.sp] {noise_bw_mhz}]
    expr {abs([dict get $figures noise_bw_mhz] - 24.23) < 0.24}
} -result 1

# the cases must measure with the bench's own lines
proc control_lines {path first} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set start [lsearch -exact $lines $first]
    if {$start < 0} {
        error "$path has no line $first"
    }
    lrange $lines $start [expr {[lsearch -start $start -exact $lines .endc] - 2}]
}

proc bench_holds {case first} {
    set bench [file join $::root benches ota1_ac.sp]
    set channel [open $bench r]
    set text [split [read $channel] \n]
    close $channel
    set missing {}
    foreach line [control_lines $case $first] {
        if {[lsearch -exact $text $line] < 0} {
            lappend missing $line
        }
    }
    return $missing
}

test noise-lines-1 {the referral case uses the bench's charge lines} -body {
    bench_holds [file join $kept referral_ideal.sp] {tran 0.1n $&tcycle3 0 1n}
} -result {}

test noise-lines-2 {the bandwidth case uses the bench's bandwidth lines} -body {
    bench_holds [file join $kept noise_bw_loop.sp] {let loop_gain = -(ac1.v(spx) - ac1.v(snx))}
} -result {}

if {![info exists ::tests_from_runner]} {
    cleanupTests
}
