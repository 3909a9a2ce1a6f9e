namespace eval wrdata {}

proc wrdata::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Read an ngspice wrdata table (wr_singlescale, wr_vecnames) into one list per column.
proc wrdata::read {path count} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    if {$text eq ""} {
        error "$path is empty"
    }

    # ngspice ends every row with a newline, so a missing one means a cut file
    if {[string index $text end] ne "\n"} {
        error "$path: last line is cut short"
    }

    set columns [lrepeat $count {}]
    set number 0
    set rows 0
    set previous ""
    foreach line [split [string trimright $text \n] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            error "$path:$number: empty line"
        }
        if {$number == 1 && ![is_number [lindex $fields 0]]} {
            if {[llength $fields] != $count} {
                error "$path: header names [llength $fields] columns, $count expected"
            }
            continue
        }
        if {[llength $fields] != $count} {
            error "$path:$number: [llength $fields] columns, $count expected"
        }
        set index 0
        foreach field $fields {
            if {![is_number $field]} {
                error "$path:$number: not a number: $field"
            }
            lset columns $index end+1 [expr {double($field)}]
            incr index
        }
        set time [lindex $fields 0]
        if {$previous ne "" && $time < $previous} {
            error "$path:$number: time runs backwards"
        }
        set previous $time
        incr rows
    }
    if {$rows < 2} {
        error "$path: fewer than two rows"
    }
    return $columns
}

proc wrdata::maximum {values} {
    set top [lindex $values 0]
    foreach value $values {
        if {$value > $top} {
            set top $value
        }
    }
    return $top
}

# Crossings of a threshold as {time index} pairs, interpolated linearly;
# index is the row just after the crossing.
proc wrdata::crossings {times values threshold direction} {
    set result {}
    set last [expr {[llength $values] - 1}]
    for {set i 1} {$i <= $last} {incr i} {
        set before [lindex $values [expr {$i - 1}]]
        set after [lindex $values $i]
        if {$direction eq "rise"} {
            set hit [expr {$before < $threshold && $after >= $threshold}]
        } elseif {$direction eq "fall"} {
            set hit [expr {$before >= $threshold && $after < $threshold}]
        } else {
            error "unknown direction $direction"
        }
        if {$hit} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            set time [expr {$t0 + ($threshold - $before) * ($t1 - $t0) / ($after - $before)}]
            lappend result [list $time $i]
        }
    }
    return $result
}

# Value of a column at a time inside the rows ending at index.
proc wrdata::at {times values index time} {
    set t0 [lindex $times [expr {$index - 1}]]
    set t1 [lindex $times $index]
    set v0 [lindex $values [expr {$index - 1}]]
    set v1 [lindex $values $index]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}
