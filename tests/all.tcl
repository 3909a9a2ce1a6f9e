package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure-tests-[pid]]
file delete -force $scratch
file mkdir $scratch
tcltest::configure -testdir $here -tmpdir $scratch -singleproc 1 {*}$argv

# the test files leave the totals to this runner
set ::tests_from_runner 1
set broken 0
foreach path [lsort [glob -directory $here *.test]] {
    if {[catch {source $path} message]} {
        puts "[file tail $path] stopped: $message"
        incr broken
    }
}

set passed $tcltest::numTests(Passed)
set failed [expr {$tcltest::numTests(Failed) + $broken}]
file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
