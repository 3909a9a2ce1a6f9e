package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout reduce.tcl]
set reducer [file join $root layout reduce.tcl]
set kept [file join $root tests cases]

proc device {lines name} {
    foreach line $lines {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}

proc parameter {line key} {
    foreach word $line {
        if {[regexp "^$key=(\\S+)\$" $word -> text]} {
            return [format %g [value $text]]
        }
    }
    return ""
}

proc reduced {name} {
    set handle [open [file join $::kept $name]]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    return [reduce $lines]
}

# equal fingers in either orientation

test reduce-1.1 {three equal fingers, one flipped, become one instance with m} -body {
    set line [device [reduced reduce_fingers.spice] X0]
    list [lrange $line 1 5] [parameter $line m] [parameter $line w] [parameter $line ad] [parameter $line as]
} -result {{a g vdd vdd sg13_lv_pmos} 3 1e-05 1.9e-12 1e-12}

test reduce-1.2 {the folded fingers and the dummy leave no line of their own} -body {
    set lines [reduced reduce_fingers.spice]
    list [device $lines X1] [device $lines X2] [device $lines X3]
} -result {{} {} {}}

test reduce-1.3 {a flipped outer finger keeps its own areas on its own nets} -body {
    set line [device [reduced reduce_fingers.spice] X5]
    list [lrange $line 1 4] [parameter $line ad] [parameter $line as] [parameter $line pd] [parameter $line m]
} -result {{a g vdd vdd} 1.9e-12 3e-12 1.038e-05 1}

# what must stay apart

test reduce-2.1 {another length stays an instance of its own} -body {
    set line [device [reduced reduce_fingers.spice] X4]
    list [parameter $line l] [parameter $line m]
} -result {1e-06 1}

test reduce-2.2 {resistors and capacitors pass unchanged and in order} -body {
    lrange [reduced reduce_fingers.spice] end-3 end
} -result {{X7 a b vss rppd l=48u w=0.5u} {C0 a vss 1.5f} {C1 a b 0.2f} .ends}

test reduce-2.3 {a dummy with its bulk on another net is kept} -body {
    set line [device [reduce {{X0 a a a vdd sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=10u l=2u}}] X0]
    lrange $line 1 5
} -result {a a a vdd sg13_lv_pmos}

# unreadable input

test reduce-3.1 {a finger without its width fails} -body {
    reduce {{X0 a g vdd vdd sg13_lv_pmos ad=1p pd=5u as=1p ps=5u l=2u}}
} -returnCodes error -result {X0 has no w}

test reduce-3.2 {a garbled size fails} -body {
    reduce {{X0 a g vdd vdd sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=1o0u l=2u}}
} -returnCodes error -result {not a number: 1o0u}

test reduce-3.3 {a multiplier already there fails} -body {
    reduce {{X0 a g vdd vdd sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=10u l=2u m=2}}
} -returnCodes error -result {X0 has a multiplier}

test reduce-3.4 {the command fails on a missing file and writes nothing} -body {
    set out [file join [temporaryDirectory] none.spice]
    list [catch {exec tclsh $reducer [file join $kept missing.spice] $out}] [file exists $out]
} -result {1 0}

test reduce-3.5 {the command writes the reduced netlist} -body {
    set out [file join [temporaryDirectory] reduced.spice]
    exec tclsh $reducer [file join $kept reduce_fingers.spice] $out
    set handle [open $out]
    set count [llength [regexp -all -inline -line {^X} [read $handle]]]
    close $handle
    set count
} -result 5

if {![info exists ::tests_from_runner]} {
    cleanupTests
}

# rppd chains in four sections

proc chain {} {
    set handle [open [file join $::kept reduce_chain.spice]]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    return [fold $lines 4]
}

proc exact {line key} {
    foreach word $line {
        if {[regexp "^$key=(\\S+)\$" $word -> text]} {
            return [value $text]
        }
    }
    return ""
}

proc resistance {lines} {
    set total 0.0
    foreach line $lines {
        if {[string match Xfold0_* $line]} {
            set l [exact $line l]
            set w [exact $line w]
            set total [expr {$total + 260.0 * $l / $w + 2 * 35e-6 / $w}]
        }
    }
    return $total
}

test reduce-4.1 {twelve segments become four sections between the same ends} -body {
    set lines [chain]
    set ends {}
    foreach line $lines {
        if {[string match Xfold0_* $line]} {
            lappend ends [lindex $line 1] [lindex $line 2]
        }
    }
    list [llength [lsearch -all $lines Xfold0_*]] [lindex $ends 0] [lindex $ends end] \
        [device $lines X1] [device $lines X12]
} -result {4 a b {} {}}

test reduce-4.2 {the sections keep the chain's resistance} -body {
    expr {abs([resistance [chain]] / (12 * (260.0 * 20 + 140)) - 1) < 1e-6}
} -result 1

test reduce-4.3 {the sections and the added capacitance keep the body capacitance} -body {
    set lines [chain]
    set total 0.0
    foreach line $lines {
        if {[string match Xfold0_* $line]} {
            set total [expr {$total + [body_af [exact $line l] 5e-7]}]
        }
        if {[string match Cfold0_* $line]} {
            set total [expr {$total + [value [lindex $line 3]] * 1e18}]
        }
    }
    set expected [expr {12 * (90.0 * 10.86 * 0.5 + 50.0 * (10.86 + 0.5))}]
    expr {abs($total / $expected - 1) < 1e-6}
} -result 1

test reduce-4.4 {wiring moves to the nearest section node, and a cap inside one node goes} -body {
    set lines [chain]
    list [device $lines C1] [device $lines C2] [device $lines C3] [device $lines C4] \
        [llength [lsearch -all $lines C*]]
} -result {{C1 a vss 1f} {C2 n3 c 2f} {} {C4 n6 n3 0.3f} 8}

test reduce-4.5 {a chain of three and a lone resistor stay as drawn} -body {
    set lines [chain]
    list [device $lines X13] [device $lines X15] [device $lines X16]
} -result {{X13 b m1 vss rppd l=20u w=1u} {X15 m2 c vss rppd l=20u w=1u} {X16 a c vss rppd l=5u w=2u}}

test reduce-4.6 {a chain of seven stays as drawn} -body {
    set lines {{.subckt cell a b vss}}
    set nodes {a n1 n2 n3 n4 n5 n6 b}
    for {set i 0} {$i < 7} {incr i} {
        lappend lines "X$i [lindex $nodes $i] [lindex $nodes [expr {$i + 1}]] vss rppd l=10u w=0.5u"
    }
    lappend lines .ends
    expr {[fold $lines 4] eq $lines}
} -result 1

test reduce-4.7 {a segment without its length fails} -body {
    fold {{.subckt cell a b vss} {X1 a b vss rppd w=0.5u} .ends} 4
} -returnCodes error -result {X1 has no l}
