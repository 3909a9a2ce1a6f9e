namespace eval counter {}

# the one "name = count" line that a testbench prints at its end
proc counter::figure {log name} {
    set lines [regexp -all -inline -line "^[string map {. \\.} $name] = (.*)$" $log]
    if {[llength $lines] != 2} {
        error "the log gives [expr {[llength $lines] / 2}] lines of $name, one expected"
    }
    set value [lindex $lines 1]
    if {![string is integer -strict $value] || $value < 0} {
        error "$name is \"$value\", not a count"
    }
    return $value
}
