# fold a flat extracted netlist's identical parallel MOS fingers into one
# instance with m, and drop dummies with all four terminals on one net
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
        set params [dict create]
        foreach word [lrange $words 6 end] {
            if {![regexp {^([a-z_]+)=(\S+)$} $word -> key text]} {
                error "unreadable parameter '$word' of $name"
            }
            dict set params $key [value $text]
        }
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
    if {[catch {reduce $lines} result]} {
        puts stderr "reduce: $result"
        exit 1
    }
    set handle [open $out w]
    puts $handle [join $result \n]
    close $handle
}
