package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

if {![info exists ::tests_from_runner]} {
    set scratch [file join /tmp slewed-tests-[pid]]
    file mkdir $scratch
    configure -tmpdir $scratch
}

# integ1_error through the package, one value a call
proc errors_of {name calls} {
    set dir [file join [temporaryDirectory] $name]
    file delete -force $dir
    file mkdir $dir
    set top [file join $dir top.sv]
    set channel [open $top w]
    puts $channel "module top;"
    puts $channel "  import vigrel_settling::*;"
    puts $channel "  initial begin"
    foreach arguments $calls {
        puts $channel "    \$display(\"%.9e\", integ1_error([join $arguments {, }]));"
    }
    puts $channel "  end"
    puts $channel "endmodule"
    close $channel
    exec iverilog -g2012 -s top -o [file join $dir top.vvp] [file join $::root model vigrel_model.sv] $top
    split [string trim [exec vvp -n [file join $dir top.vvp]]] \n
}

proc close_to {value expected} {
    expr {abs($value - $expected) <= 1e-6 * abs($expected)}
}

# step, lp_step, t, tau, intercept, slew, kick, slewed_tau, slewed_intercept,
# full_lp_step; tt figures of ota1_loop
test slewed-1 {post-slew branch against hand values} -body {
    lassign [errors_of slewed1 {
        {0.4 -1.2 100e-9 15e-9 0.27 62.5e6 0.324 14.68e-9 -1.633 1.2}
        {0.2 -0.6 100e-9 15e-9 0.27 62.5e6 0.324 14.68e-9 -1.633 1.2}
        {0.01 -0.03 100e-9 15e-9 0.27 62.5e6 0.324 14.68e-9 -1.633 1.2}
        {-0.4 1.2 100e-9 15e-9 0.27 62.5e6 0.324 14.68e-9 -1.633 1.2}
        {0.4 -1.8 100e-9 15e-9 0.27 62.5e6 0.324 14.68e-9 -1.633 1.2}
    }] full half small negative beyond
    list [close_to $full -7.188477e-4] [close_to $half -1.453508e-4] [close_to $small 2.900929e-6] \
        [close_to $negative 7.188477e-4] [close_to $beyond -7.188477e-4]
} -result {1 1 1 1 1}

test slewed-2 {without the post-slew figures the law stands} -body {
    lassign [errors_of slewed2 {
        {0.2 -0.6 100e-9 15e-9 0.27 62.5e6 0.324}
        {0.2 -0.6 100e-9 15e-9 0.27 62.5e6 0.324 0.0 -1.633 1.2}
    }] default off
    list [close_to $default 6.872223e-5] [close_to $off 6.872223e-5]
} -result {1 1}

if {![info exists ::tests_from_runner]} {
    cleanupTests
}
