source [file join [file dirname [info script]] wrdata.tcl]

namespace eval bitstream {}

# Bits as +1 or -1 at every falling clk edge after the last fall of rst.
proc bitstream::samples {columns vdd} {
    lassign $columns times clk rst bit

    set reset_high [wrdata::maximum $rst]
    if {$reset_high < $vdd / 2.0} {
        error "rst never rises above vdd/2, so the run has no defined start"
    }
    set releases [wrdata::crossings $times $rst [expr {$reset_high / 2.0}] fall]
    if {[llength $releases] == 0} {
        error "rst never falls"
    }
    set release [lindex $releases end 0]

    set clock_high [wrdata::maximum $clk]
    if {$clock_high <= 0} {
        error "clk never rises"
    }
    set samples {}
    foreach edge [wrdata::crossings $times $clk [expr {$clock_high / 2.0}] fall] {
        lassign $edge time index
        if {$time <= $release} {
            continue
        }
        set value [wrdata::at $times $bit $index $time]
        lappend samples [expr {$value > $vdd / 2.0 ? 1 : -1}]
    }
    return $samples
}

proc bitstream::mean {samples {skip 32} {count 256}} {
    if {[llength $samples] < $skip + $count} {
        error "[llength $samples] samples after reset, [expr {$skip + $count}] needed"
    }
    set sum 0
    foreach value [lrange $samples $skip [expr {$skip + $count - 1}]] {
        incr sum $value
    }
    return [expr {double($sum) / $count}]
}

proc bitstream::file_mean {path vdd} {
    mean [samples [wrdata::read $path 4] $vdd]
}
