namespace eval spectrum {
    # coefficients and main-lobe half width in bins
    variable windows {
        blackman_harris {{0.35875 0.48829 0.14128 0.01168} 4}
        blackman {{0.42 0.5 0.08} 3}
    }
}

proc spectrum::is_power_of_two {n} {
    expr {$n >= 2 && ($n & ($n - 1)) == 0}
}

# In-place iterative radix-2 FFT; returns {real imaginary}.
proc spectrum::fft {real imaginary} {
    set n [llength $real]
    if {![is_power_of_two $n]} {
        error "FFT length $n is not a power of two"
    }
    if {[llength $imaginary] != $n} {
        error "real and imaginary parts differ in length"
    }

    # bit-reversed order
    set j 0
    for {set i 0} {$i < $n - 1} {incr i} {
        if {$i < $j} {
            set swap [lindex $real $i]
            lset real $i [lindex $real $j]
            lset real $j $swap
            set swap [lindex $imaginary $i]
            lset imaginary $i [lindex $imaginary $j]
            lset imaginary $j $swap
        }
        set bit [expr {$n >> 1}]
        while {$j & $bit} {
            set j [expr {$j ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set j [expr {$j | $bit}]
    }

    # twiddle table
    set pi [expr {acos(-1.0)}]
    set cosines {}
    set sines {}
    for {set k 0} {$k < $n / 2} {incr k} {
        lappend cosines [expr {cos(2.0 * $pi * $k / $n)}]
        lappend sines [expr {-sin(2.0 * $pi * $k / $n)}]
    }

    # butterflies
    for {set size 2} {$size <= $n} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set stride [expr {$n / $size}]
        for {set start 0} {$start < $n} {incr start $size} {
            for {set k 0} {$k < $half} {incr k} {
                set wr [lindex $cosines [expr {$k * $stride}]]
                set wi [lindex $sines [expr {$k * $stride}]]
                set a [expr {$start + $k}]
                set b [expr {$a + $half}]
                set br [lindex $real $b]
                set bi [lindex $imaginary $b]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $real $a]
                set ai [lindex $imaginary $a]
                lset real $b [expr {$ar - $tr}]
                lset imaginary $b [expr {$ai - $ti}]
                lset real $a [expr {$ar + $tr}]
                lset imaginary $a [expr {$ai + $ti}]
            }
        }
    }
    list $real $imaginary
}

# Periodic window of the given kind and length.
proc spectrum::window {kind n} {
    variable windows
    if {![dict exists $windows $kind]} {
        error "unknown window $kind"
    }
    set coefficients [lindex [dict get $windows $kind] 0]
    set pi [expr {acos(-1.0)}]
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        set value 0.0
        set sign 1.0
        set order 0
        foreach coefficient $coefficients {
            set value [expr {$value + $sign * $coefficient * cos(2.0 * $pi * $order * $i / $n)}]
            set sign [expr {-$sign}]
            incr order
        }
        lappend result $value
    }
    return $result
}

# Power in bins 0 to n/2 of the windowed samples.
proc spectrum::power {samples kind} {
    set n [llength $samples]
    set real {}
    foreach sample $samples weight [window $kind $n] {
        lappend real [expr {$sample * $weight}]
    }
    lassign [fft $real [lrepeat $n 0.0]] real imaginary
    set result {}
    for {set k 0} {$k <= $n / 2} {incr k} {
        lappend result [expr {[lindex $real $k] ** 2 + [lindex $imaginary $k] ** 2}]
    }
    return $result
}

# Signal and the rest of the band as mean-square values of the samples. The
# tone takes its bin +- the main-lobe half width, the DC bins below that
# width are left out, and a tone of 0 picks the largest in-band bin.
proc spectrum::band_powers {samples rate band {tone 0} {kind blackman_harris}} {
    variable windows
    set n [llength $samples]
    if {![is_power_of_two $n]} {
        error "$n samples is not a power of two"
    }
    if {$band <= 0 || $band > $rate / 2.0} {
        error "band edge $band outside 0 to fs/2"
    }
    if {![dict exists $windows $kind]} {
        error "unknown window $kind"
    }
    set width [lindex [dict get $windows $kind] 1]
    set power [power $samples $kind]
    set top [expr {int(floor(double($band) / $rate * $n))}]
    if {$top <= 3 * $width} {
        error "the band holds only $top bins"
    }

    if {$tone > 0} {
        set center [expr {int(round(double($tone) / $rate * $n))}]
        if {$center - $width <= $width || $center > $top} {
            error "tone $tone is not inside the band"
        }
    } else {
        set center [expr {$width + 1}]
    }

    # peak near the tone, or over the band
    if {$tone > 0} {
        set low [expr {$center - 1}]
        set high [expr {$center + 1}]
    } else {
        set low [expr {2 * $width + 1}]
        set high $top
    }
    set peak $low
    for {set k $low} {$k <= $high} {incr k} {
        if {[lindex $power $k] > [lindex $power $peak]} {
            set peak $k
        }
    }

    set signal 0.0
    set rest 0.0
    for {set k $width} {$k <= $top} {incr k} {
        if {abs($k - $peak) <= $width} {
            set signal [expr {$signal + [lindex $power $k]}]
        } else {
            set rest [expr {$rest + [lindex $power $k]}]
        }
    }

    # one-sided bins to mean square
    set squares 0.0
    foreach weight [window $kind $n] {
        set squares [expr {$squares + $weight * $weight}]
    }
    set scale [expr {2.0 / ($n * $squares)}]
    list [expr {$signal * $scale}] [expr {$rest * $scale}]
}

# SNDR in dB over the band, with the bins of band_powers.
proc spectrum::sndr_db {samples rate band {tone 0} {kind blackman_harris}} {
    lassign [band_powers $samples $rate $band $tone $kind] signal rest
    if {$signal <= 0} {
        error "no signal in band"
    }
    if {$rest <= 0} {
        error "no noise in band, so SNDR is unbounded"
    }
    expr {10.0 * log10($signal / $rest)}
}

proc spectrum::read_samples {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string index $text end] ne "\n"} {
        error "$path: last line is cut short"
    }
    set samples {}
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        set value [string trim $line]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$path:$number: not a number: $value"
        }
        lappend samples [expr {double($value)}]
    }
    return $samples
}

proc spectrum::main {arguments} {
    if {[llength $arguments] < 1} {
        error "usage: spectrum.tcl FILE --fs HZ --band HZ ?--tone HZ? ?--skip N? ?--window blackman_harris|blackman?"
    }
    set path [lindex $arguments 0]
    set options {--fs "" --band "" --tone 0 --skip 0 --window blackman_harris}
    foreach {name value} [lrange $arguments 1 end] {
        if {![dict exists $options $name] || $value eq ""} {
            error "bad option $name"
        }
        dict set options $name $value
    }
    foreach name {--fs --band} {
        if {![string is double -strict [dict get $options $name]]} {
            error "$name needs a number"
        }
    }
    set samples [lrange [read_samples $path] [dict get $options --skip] end]
    set value [sndr_db $samples [dict get $options --fs] [dict get $options --band] \
        [dict get $options --tone] [dict get $options --window]]
    puts [format "sndr_db = %.4f" $value]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {spectrum::main $::argv} message]} {
        puts stderr "spectrum: $message"
        exit 1
    }
}
