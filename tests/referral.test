package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set case [file join $root tests cases referral_ideal.sp]

proc referral_run {deck} {
    set status [catch {exec ngspice -b $deck 2>@1} output]
    set figures {}
    foreach name {referral cs1_ff} {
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
    set figures [referral_run $case]
    expr {abs([dict get $figures referral] - 1.13333) < 0.005}
} -result 1

test referral-2 {charge a clock of the input step gives Cs1} -body {
    set figures [referral_run $case]
    expr {abs([dict get $figures cs1_ff] - 1500.0) < 15.0}
} -result 1

test referral-3 {a deck that cannot run fails} -body {
    referral_run [file join $root tests cases missing_referral.sp]
} -returnCodes error -match glob -result {ngspice printed no referral*}

if {![info exists ::tests_from_runner]} {
    cleanupTests
}
