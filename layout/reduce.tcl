# fold a flat extracted netlist's identical parallel MOS fingers into one
# instance with m, drop dummies with all four terminals on one net, and fold
# each drawn rppd chain of eight or more segments into four equal sections
#   tclsh layout/reduce.tcl IN OUT

proc value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $text -> number suffix]} {
        error "not a number: $text"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scale [string tolower $suffix]]}]
}

# key=value words of one instance line
proc parameters {name words} {
    set params [dict create]
    foreach word $words {
        if {![regexp {^([a-z_]+)=(\S+)$} $word -> key text]} {
            error "unreadable parameter '$word' of $name"
        }
        dict set params $key [value $text]
    }
    return $params
}

proc reduce {lines} {
    set mos {sg13_lv_nmos sg13_lv_pmos}
    set out {}
    set count [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]] || [lindex $words 5] ni $mos} {
            lappend out [list line $line]
            continue
        }
        lassign $words name drain gate source bulk model
        set params [parameters $name [lrange $words 6 end]]
        foreach key {w l ad as pd ps} {
            if {![dict exists $params $key]} {
                error "$name has no $key"
            }
        }
        if {[dict exists $params m] && [dict get $params m] != 1} {
            error "$name has a multiplier"
        }
        dict unset params m

        # a dummy with every terminal on one net carries no current or charge
        if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
            continue
        }

        # the device is symmetric, so a flipped finger is the same finger
        if {[string compare $drain $source] > 0} {
            lassign [list $source $drain] drain source
            set swapped $params
            foreach {one other} {ad as pd ps} {
                dict set swapped $one [dict get $params $other]
                dict set swapped $other [dict get $params $one]
            }
            set params $swapped
        }

        set key [list $drain $gate $source $bulk $model [lsort -stride 2 $params]]
        if {![dict exists $count $key]} {
            lappend out [list device $key $name]
            dict set count $key 0
        }
        dict incr count $key
    }

    set result {}
    foreach entry $out {
        lassign $entry kind key name
        if {$kind eq "line"} {
            lappend result $key
            continue
        }
        lassign $key drain gate source bulk model params
        set text "$name $drain $gate $source $bulk $model"
        dict for {param number} $params {
            append text [format { %s=%.6g} $param $number]
        }
        append text " m=[dict get $count $key]"
        lappend result $text
    }
    return $result
}

# rppd as the kit's model has it: end resistance 35e-6/w, sheet 260 ohm at
# tt, body capacitance of 90 aF/um2 and 25 aF/um over the body and 0.86 um
# of head at each end
set rppd_sheet 260.0
set rppd_head_r 35e-6
set rppd_head_l 0.86e-6

proc body_af {l w} {
    global rppd_head_l
    set lum [expr {($l + $rppd_head_l) * 1e6}]
    set wum [expr {$w * 1e6}]
    return [expr {90.0 * $lum * $wum + 50.0 * ($lum + $wum)}]
}

# A chain of at least twice `sections` series rppd segments is folded into
# `sections` equal sections; shorter strings, such as a divider's units
# between its taps, stay as drawn.
# The sections keep the chain's resistance at tt (the heads that go are
# added to the length) and its body capacitance (the heads' share that goes
# is put back at the section nodes). The wiring capacitance of a node that
# goes moves to the section node nearest to it along the chain.
proc fold {lines sections} {
    global rppd_sheet rppd_head_r

    set ports {}
    set resistors [dict create]
    set use [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set ports [lrange $words 2 end]
            continue
        }
        if {[string match .* $first] || [string match {\**} $first] || $first eq ""} {
            continue
        }
        if {[string match c* $first]} {
            continue
        }
        if {[string match x* $first] && [lindex $words 4] eq "rppd"} {
            lassign $words name a b body
            set params [parameters $name [lrange $words 5 end]]
            foreach key {l w} {
                if {![dict exists $params $key]} {
                    error "$name has no $key"
                }
            }
            if {[dict exists $params m] && [dict get $params m] != 1} {
                error "$name has a multiplier"
            }
            dict set resistors $name [list $a $b $body [dict get $params l] [dict get $params w]]
            foreach net [list $a $b] {
                dict lappend use $net [list $name end]
            }
            dict lappend use $body [list $name body]
            continue
        }
        set name [lindex $words 0]
        foreach net [lrange $words 1 end] {
            if {[string match *=* $net]} {
                break
            }
            dict lappend use $net [list $name other]
        }
    }

    # a node inside a chain joins two ends of segments of one width and body
    set inner [dict create]
    dict for {net users} $use {
        if {$net in $ports || [llength $users] != 2} {
            continue
        }
        lassign $users one other
        if {[lindex $one 1] ne "end" || [lindex $other 1] ne "end"} {
            continue
        }
        lassign [dict get $resistors [lindex $one 0]] - - body1 - w1
        lassign [dict get $resistors [lindex $other 0]] - - body2 - w2
        if {$body1 eq $body2 && $w1 == $w2 && [lindex $one 0] ne [lindex $other 0]} {
            dict set inner $net [list [lindex $one 0] [lindex $other 0]]
        }
    }

    # walk each chain from an outer end
    set done [dict create]
    set chains {}
    dict for {name resistor} $resistors {
        if {[dict exists $done $name]} {
            continue
        }
        lassign $resistor a b
        if {[dict exists $inner $a] && [dict exists $inner $b]} {
            continue
        }
        set start [expr {[dict exists $inner $a] ? $b : $a}]
        set chain [list $start]
        set segments {}
        set current $name
        set net $start
        while 1 {
            dict set done $current 1
            lappend segments $current
            lassign [dict get $resistors $current] a b
            set net [expr {$a eq $net ? $b : $a}]
            lappend chain $net
            if {![dict exists $inner $net]} {
                break
            }
            lassign [dict get $inner $net] one other
            set current [expr {$one eq $current ? $other : $one}]
        }
        if {[llength $segments] >= 2 * $sections} {
            lappend chains [list $chain $segments]
        }
    }
    dict for {name resistor} $resistors {
        if {![dict exists $done $name]} {
            error "rppd ring without an outer end at $name"
        }
    }

    set rename [dict create]
    set drop [dict create]
    set added {}
    set index 0
    foreach entry $chains {
        lassign $entry nodes segments
        lassign [dict get $resistors [lindex $segments 0]] - - body - width
        set count [llength $segments]
        set total_l 0.0
        set total_af 0.0
        set position {0.0}
        foreach segment $segments {
            set l [lindex [dict get $resistors $segment] 3]
            set total_l [expr {$total_l + $l}]
            set total_af [expr {$total_af + [body_af $l $width]}]
        }
        set head_l [expr {2.0 * $rppd_head_r / $rppd_sheet}]
        set section_l [expr {($total_l + ($count - $sections) * $head_l) / $sections}]
        set missing_af [expr {$total_af - $sections * [body_af $section_l $width]}]

        # resistance along the chain at each node, as a share of the whole
        set run 0.0
        set shares {0.0}
        foreach segment $segments {
            set l [lindex [dict get $resistors $segment] 3]
            set run [expr {$run + $l * $rppd_sheet / $width + 2.0 * $rppd_head_r / $width}]
            lappend shares $run
        }
        set shares [lmap share $shares {expr {$share / $run}}]

        # section nodes: the chain's node nearest each boundary
        set keep [list [lindex $nodes 0]]
        for {set k 1} {$k < $sections} {incr k} {
            set best 0
            set distance 2.0
            foreach share $shares position [lsearch -all $nodes *] {
                if {abs($share - double($k) / $sections) < $distance} {
                    set distance [expr {abs($share - double($k) / $sections)}]
                    set best $position
                }
            }
            lappend keep [lindex $nodes $best]
        }
        lappend keep [lindex $nodes end]
        if {[llength [lsort -unique $keep]] != [llength $keep]} {
            error "chain at [lindex $nodes 0] is too short for $sections sections"
        }
        foreach node $nodes share $shares {
            set k [expr {int(round($share * $sections))}]
            if {[lindex $keep $k] ne $node} {
                dict set rename $node [lindex $keep $k]
            }
        }
        foreach segment $segments {
            dict set drop $segment 1
        }
        for {set k 0} {$k < $sections} {incr k} {
            lappend added [format {Xfold%d_%d %s %s %s rppd l=%.9g w=%.6g} $index $k \
                [lindex $keep $k] [lindex $keep [expr {$k + 1}]] $body $section_l $width]
        }
        if {$missing_af > 0} {
            for {set k 0} {$k <= $sections} {incr k} {
                set share [expr {($k == 0 || $k == $sections) ? 0.5 : 1.0}]
                lappend added [format {Cfold%d_%d %s %s %.6g} $index $k [lindex $keep $k] $body \
                    [expr {$share * $missing_af / $sections * 1e-18}]]
            }
        }
        incr index
    }

    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".ends"} {
            lappend result {*}$added
        }
        if {[dict exists $drop [lindex $words 0]]} {
            continue
        }
        if {[string match c* $first]} {
            lassign $words name a b
            foreach end {a b} {
                if {[dict exists $rename [set $end]]} {
                    set $end [dict get $rename [set $end]]
                }
            }
            if {$a eq $b} {
                continue
            }
            lappend result [join [concat [list $name $a $b] [lrange $words 3 end]]]
            continue
        }
        lappend result $line
    }
    return $result
}

if {[info exists argv0] && [file tail $argv0] eq "reduce.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh layout/reduce.tcl IN OUT"
        exit 2
    }
    lassign $argv in out
    set handle [open $in]
    set text [read $handle]
    close $handle

    # joined continuation lines
    regsub -all {\n\+} $text { } text
    set lines [split [string trimright $text \n] \n]
    if {[llength [lsearch -all -regexp $lines {^\.subckt}]] != 1} {
        puts stderr "reduce: $in does not hold exactly one subcircuit"
        exit 1
    }
    if {[catch {fold [reduce $lines] 4} result]} {
        puts stderr "reduce: $result"
        exit 1
    }
    set handle [open $out w]
    puts $handle [join $result \n]
    close $handle
}
