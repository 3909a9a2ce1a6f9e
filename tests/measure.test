package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure bitstream.tcl]
source [file join $root measure settling.tcl]
source [file join $root measure spectrum.tcl]
set post [file join $root measure post.tcl]
set kept [file join $root tests cases]

if {![info exists ::tests_from_runner]} {
    set scratch [file join /tmp measure-tests-[pid]]
    file mkdir $scratch
    configure -tmpdir $scratch
}

# table writer in ngspice wrdata layout

proc write_table {path names signals} {
    set times {}
    foreach points $signals {
        foreach {time value} $points {
            lappend times $time
        }
    }
    set times [lsort -real -unique $times]
    set columns [list $times]
    foreach points $signals {
        set count [expr {[llength $points] / 2}]
        set i 0
        set column {}
        foreach time $times {
            while {$i < $count - 1 && [lindex $points [expr {2 * ($i + 1)}]] <= $time} {
                incr i
            }
            lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 1}]] t0 v0
            if {$i == $count - 1 || $time <= $t0} {
                lappend column $v0
            } else {
                lassign [lrange $points [expr {2 * $i + 2}] [expr {2 * $i + 3}]] t1 v1
                lappend column [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
            }
        }
        lappend columns $column
    }
    set channel [open $path w]
    puts $channel " [join [linsert $names 0 time] {            }] "
    for {set row 0} {$row < [llength $times]} {incr row} {
        set line ""
        foreach column $columns {
            append line [format " % .12e " [lindex $column $row]]
        }
        puts $channel $line
    }
    close $channel
    return $path
}

proc scratch_dir {name} {
    set dir [file join [temporaryDirectory] $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# clk, rst and bit for one clock per pattern entry; a 1 is a bit pulse from
# 20 ns after the rising edge to 20 ns after the falling edge, so a rising-edge
# sampler reads every bit as -1
proc bit_file {path pattern reset_clocks {vdd 1.2}} {
    set period 488.28125e-9
    set edge 1e-9
    set clk {}
    set bit [list 0 0]
    set n 0
    foreach value $pattern {
        set t0 [expr {$n * $period}]
        set t1 [expr {$t0 + $period / 2.0}]
        lappend clk $t0 0 [expr {$t0 + $edge}] $vdd $t1 $vdd [expr {$t1 + $edge}] 0
        if {$value} {
            lappend bit [expr {$t0 + 20e-9}] 0 [expr {$t0 + 21e-9}] $vdd \
                [expr {$t1 + 20e-9}] $vdd [expr {$t1 + 21e-9}] 0
        }
        incr n
    }
    set release [expr {$reset_clocks * $period + $period / 4.0}]
    set rst [list 0 $vdd $release $vdd [expr {$release + $edge}] 0]
    write_table $path {v(clk) v(rst) v(bit)} [list $clk $rst $bit]
}

proc repeat_pattern {unit count} {
    set result {}
    while {[llength $result] < $count} {
        lappend result {*}$unit
    }
    lrange $result 0 [expr {$count - 1}]
}

# 5 reset clocks of 1, 32 start-up clocks of -1, 256 clocks of the unit, 8 more of 1
proc half_pattern {unit} {
    concat [lrepeat 5 1] [lrepeat 32 0] [repeat_pattern $unit 256] [lrepeat 8 1]
}

proc rc {tau x} {
    expr {1.0 - exp(-$x / $tau)}
}

proc second_order {zeta omega x} {
    set damped [expr {$omega * sqrt(1.0 - $zeta ** 2)}]
    expr {1.0 - exp(-$zeta * $omega * $x) * (cos($damped * $x) + $zeta / sqrt(1.0 - $zeta ** 2) * sin($damped * $x))}
}

# p2 pulses {rise fall step response}; v1 follows step * response(t - rise)
# inside a pulse and holds outside
proc settle_file {path pulses stop {first 0.0}} {
    set p2 [list 0 0]
    set v1 [list 0 $first]
    set level $first
    foreach pulse $pulses {
        lassign $pulse rise fall step response
        lappend p2 [expr {$rise - 0.5e-9}] 0 $rise 0.6 [expr {$rise + 0.5e-9}] 1.2 \
            [expr {$fall - 0.5e-9}] 1.2 $fall 0.6 [expr {$fall + 0.5e-9}] 0
        lappend v1 $rise $level
        for {set time [expr {$rise + 1e-9}]} {$time < $fall} {set time [expr {$time + 1e-9}]} {
            lappend v1 $time [expr {$level + $step * [{*}$response [expr {$time - $rise}]]}]
        }
        set level [expr {$level + $step * [{*}$response [expr {$fall - $rise}]]}]
        lappend v1 $fall $level
    }
    lappend p2 $stop 0
    lappend v1 $stop $level
    write_table $path {v(p2) v(v1)} [list $p2 $v1]
}

# one p2 pulse a clock; v1 moves by drift + step * y with y alternating
proc offset_file {path clocks drift step first_y} {
    set period 488.28125e-9
    set p2 {0 0}
    set v1 {0 0.0}
    set level 0.0
    set y $first_y
    for {set n 0} {$n < $clocks} {incr n} {
        set rise [expr {$n * $period + 250e-9}]
        set fall [expr {$rise + 230e-9}]
        lappend p2 $rise 0 [expr {$rise + 1e-9}] 1.2 $fall 1.2 [expr {$fall + 1e-9}] 0
        lappend v1 [expr {$rise + 1e-9}] $level
        set level [expr {$level + $drift + $step * $y}]
        lappend v1 [expr {$rise + 100e-9}] $level
        set y [expr {-$y}]
    }
    lappend p2 [expr {$clocks * $period + 250e-9}] 0
    lappend v1 [expr {$clocks * $period + 250e-9}] $level
    write_table $path {v(p2) v(v1)} [list $p2 $v1]
}

proc post_run {kind dir settings} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    if {$dir ne ""} {
        set ::env(SIGNOFF_DIR) $dir
    }
    foreach {name value} $settings {
        set ::env($name) $value
    }
    set status [catch {exec [info nameofexecutable] $::post {*}$kind 2>@1} output]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    list $status $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return "missing $name"
    }
    return $value
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc damage {source target how} {
    set channel [open $source r]
    set text [read $channel]
    close $channel
    switch -- $how {
        truncate {
            set text [string range $text 0 [expr {[string length $text] - 30}]]
        }
        garble {
            set lines [split $text \n]
            set middle [expr {[llength $lines] / 2}]
            set text [join [lreplace $lines $middle $middle " 1.0e-7  0.6  abc  0.0 "] \n]
        }
        short_row {
            set lines [split $text \n]
            set middle [expr {[llength $lines] / 2}]
            set text [join [lreplace $lines $middle $middle " 1.0e-7  0.6 "] \n]
        }
    }
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
    return $target
}

# wrdata reader

test wrdata-1 {a file written by ngspice reads with its header} -body {
    set columns [wrdata::read [file join $kept wrdata_ngspice.txt] 4]
    list [llength $columns] [expr {[llength [lindex $columns 0]] > 100}] [lindex $columns 2 0]
} -result {4 1 1.2}

test wrdata-2 {missing file fails} -body {
    wrdata::read [file join [temporaryDirectory] no_such_file.txt] 4
} -returnCodes error -match glob -result {cannot read *}

test wrdata-3 {truncated file fails} -body {
    set dir [scratch_dir wrdata3]
    wrdata::read [damage [file join $kept wrdata_ngspice.txt] [file join $dir cut.txt] truncate] 4
} -returnCodes error -match glob -result {*cut short*}

test wrdata-4 {non-numeric field fails} -body {
    set dir [scratch_dir wrdata4]
    wrdata::read [damage [file join $kept wrdata_ngspice.txt] [file join $dir bad.txt] garble] 4
} -returnCodes error -match glob -result {*not a number: abc}

test wrdata-5 {row with missing columns fails} -body {
    set dir [scratch_dir wrdata5]
    wrdata::read [damage [file join $kept wrdata_ngspice.txt] [file join $dir short.txt] short_row] 4
} -returnCodes error -match glob -result {*2 columns, 4 expected}

test wrdata-6 {header with another column count fails} -body {
    wrdata::read [file join $kept wrdata_ngspice.txt] 3
} -returnCodes error -match glob -result {*header names 4 columns, 3 expected}

test wrdata-7 {time running backwards fails} -body {
    set path [file join [scratch_dir wrdata7] back.txt]
    set channel [open $path w]
    puts $channel " time v(p2) v(v1) "
    puts $channel " 0.0 0.0 0.0 "
    puts $channel " 2.0e-9 0.0 0.0 "
    puts $channel " 1.0e-9 0.0 0.0 "
    close $channel
    wrdata::read $path 3
} -returnCodes error -match glob -result {*time runs backwards}

test wrdata-8 {empty file fails} -body {
    set path [file join [scratch_dir wrdata8] empty.txt]
    close [open $path w]
    wrdata::read $path 3
} -returnCodes error -match glob -result {*empty}

# bitstream

test bitstream-1 {ngspice file: falling clk edges after reset give known bits} -body {
    bitstream::samples [wrdata::read [file join $kept wrdata_ngspice.txt] 4] 1.2
} -result {1 1 -1 -1}

test bitstream-2 {mean skips 32 samples and averages the next 256} -body {
    set path [bit_file [file join [scratch_dir bits2] bits.txt] [half_pattern {1 1 1 0}] 5]
    bitstream::file_mean $path 1.2
} -result 0.5

test bitstream-3 {negative pattern reads with its sign} -body {
    set path [bit_file [file join [scratch_dir bits3] bits.txt] [half_pattern {1 0 0 0}] 5]
    bitstream::file_mean $path 1.2
} -result -0.5

test bitstream-4 {bits counted from the falling edge, not the rising one} -body {
    set path [bit_file [file join [scratch_dir bits4] bits.txt] [half_pattern {1 1 1 1}] 5]
    lrange [bitstream::samples [wrdata::read $path 4] 1.2] 32 35
} -result {1 1 1 1}

test bitstream-5 {clocks inside reset are not counted} -body {
    set path [bit_file [file join [scratch_dir bits5] bits.txt] [half_pattern {1 1 1 0}] 5]
    llength [bitstream::samples [wrdata::read $path 4] 1.2]
} -result 296

test bitstream-6 {287 samples after reset fail} -body {
    set pattern [lrange [half_pattern {1 1 1 0}] 0 [expr {5 + 287 - 1}]]
    set path [bit_file [file join [scratch_dir bits6] bits.txt] $pattern 5]
    bitstream::file_mean $path 1.2
} -returnCodes error -result {287 samples after reset, 288 needed}

test bitstream-7 {a run without reset fails} -body {
    set path [bit_file [file join [scratch_dir bits7] bits.txt] [half_pattern {1 1 1 0}] 0]
    set columns [wrdata::read $path 4]
    lset columns 2 [lrepeat [llength [lindex $columns 2]] 0.0]
    bitstream::samples $columns 1.2
} -returnCodes error -match glob -result {rst never rises*}

test bitstream-8 {threshold follows the supply} -body {
    set path [bit_file [file join [scratch_dir bits8] bits.txt] [half_pattern {1 1 1 0}] 5 1.08]
    list [bitstream::file_mean $path 1.08] [catch {bitstream::file_mean $path 2.4}]
} -result {0.5 1}

# post.tcl, bitstream kinds

test post-1 {each half prints its own mean from its own file} -body {
    set dir [scratch_dir post1]
    bit_file [file join $dir bits_pos.txt] [half_pattern {1 1 1 0}] 5
    bit_file [file join $dir bits_neg.txt] [half_pattern {1 0 0 0}] 5
    lassign [post_run positive $dir {SIGNOFF_VDD 1.2 SIGNOFF_CORNER tt}] status output
    lassign [post_run negative $dir {SIGNOFF_VDD 1.2 SIGNOFF_CORNER tt}] status_neg output_neg
    list $status [figure $output mean_pos_half] [string match *mean_neg_half* $output] \
        $status_neg [figure $output_neg mean_neg_half] [string match *mean_pos_half* $output_neg]
} -result {0 0.5 0 0 -0.5 0}

test post-top-1 {the top's mean over clocks 9 to 32, not over the start} -body {
    set dir [scratch_dir posttop1]
    set pattern [concat [lrepeat 5 1] [lrepeat 8 0] [repeat_pattern {1 1 1 0} 24] [lrepeat 3 1]]
    bit_file [file join $dir bits_top.txt] $pattern 5
    lassign [post_run top $dir {SIGNOFF_VDD 1.2 SIGNOFF_CORNER tt}] status output
    list $status [figure $output top_mean]
} -result {0 0.5}

test post-top-2 {a top run shorter than its 32 clocks fails} -body {
    set dir [scratch_dir posttop2]
    set pattern [concat [lrepeat 5 1] [lrepeat 8 0] [repeat_pattern {1 1 1 0} 12]]
    bit_file [file join $dir bits_top.txt] $pattern 5
    lindex [post_run top $dir {SIGNOFF_VDD 1.2}] 0
} -result 1

test post-2 {level below the mean} -body {
    set dir [scratch_dir post2]
    bit_file [file join $dir bits_level.txt] [half_pattern {1 0 0 0}] 5
    lassign [post_run level $dir {SIGNOFF_VDD 1.2 SIGNOFF_LEVEL -0.75}] status output
    list $status [figure $output transfer_error] [figure $output bitstream_mean]
} -result {0 0.25 -0.5}

test post-3 {level above the mean} -body {
    set dir [scratch_dir post3]
    bit_file [file join $dir bits_level.txt] [half_pattern {1 0 0 0}] 5
    lassign [post_run level $dir {SIGNOFF_VDD 1.2 SIGNOFF_LEVEL 0}] status output
    list $status [figure $output transfer_error]
} -result {0 0.5}

test post-4 {missing negative half fails} -body {
    set dir [scratch_dir post4]
    bit_file [file join $dir bits_pos.txt] [half_pattern {1 1 1 0}] 5
    lassign [post_run negative $dir {SIGNOFF_VDD 1.2}] status output
    list $status [string match "*cannot read*bits_neg.txt*" $output]
} -result {1 1}

test post-5 {truncated half fails} -body {
    set dir [scratch_dir post5]
    bit_file [file join $dir whole.txt] [half_pattern {1 1 1 0}] 5
    damage [file join $dir whole.txt] [file join $dir bits_pos.txt] truncate
    bit_file [file join $dir bits_neg.txt] [half_pattern {1 0 0 0}] 5
    lindex [post_run positive $dir {SIGNOFF_VDD 1.2}] 0
} -result 1

test post-6 {garbled level file fails} -body {
    set dir [scratch_dir post6]
    bit_file [file join $dir whole.txt] [half_pattern {1 1 1 0}] 5
    damage [file join $dir whole.txt] [file join $dir bits_level.txt] garble
    lindex [post_run level $dir {SIGNOFF_VDD 1.2 SIGNOFF_LEVEL 0.5}] 0
} -result 1

test post-7 {level kind without its level fails} -body {
    set dir [scratch_dir post7]
    bit_file [file join $dir bits_level.txt] [half_pattern {1 0 0 0}] 5
    lassign [post_run level $dir {SIGNOFF_VDD 1.2}] status output
    list $status [string match "*SIGNOFF_LEVEL is not set*" $output]
} -result {1 1}

test post-8 {unknown kind and missing run folder fail} -body {
    list [lindex [post_run spectrum [temporaryDirectory] {SIGNOFF_VDD 1.2}] 0] \
        [lindex [post_run positive "" {SIGNOFF_VDD 1.2}] 0]
} -result {1 1}

# settling

set tau 20e-9
set rc_known [expr {100.0 * (exp(-10.8) - exp(-40.0)) / (1.0 - exp(-40.0))}]

proc rc_pair {dir step} {
    set tau $::tau
    set earlier [list 100e-9 336e-9 -0.1 [list rc $tau]]
    settle_file [file join $dir settle_short.txt] \
        [list $earlier [list 588e-9 [expr {588e-9 + 10.8 * $tau}] $step [list rc $tau]]] 900e-9 0.1
    settle_file [file join $dir settle_long.txt] \
        [list $earlier [list 588e-9 [expr {588e-9 + 40 * $tau}] $step [list rc $tau]]] 1600e-9 0.1
}

test settle-1 {rc step ending at 10.8 time constants} -body {
    set dir [scratch_dir settle1]
    rc_pair $dir 0.4
    set value [settling::error_pct [wrdata::read [file join $dir settle_short.txt] 3] \
        [wrdata::read [file join $dir settle_long.txt] 3]]
    near $value $rc_known [expr {1e-4 * $rc_known}]
} -result 1

test settle-2 {falling rc step gives the same positive error} -body {
    set dir [scratch_dir settle2]
    rc_pair $dir -0.4
    set value [settling::error_pct [wrdata::read [file join $dir settle_short.txt] 3] \
        [wrdata::read [file join $dir settle_long.txt] 3]]
    near $value $rc_known [expr {1e-4 * $rc_known}]
} -result 1

test settle-3 {packet values taken at the last pulse, start at its rising edge} -body {
    set dir [scratch_dir settle3]
    rc_pair $dir 0.4
    lassign [settling::packet [wrdata::read [file join $dir settle_short.txt] 3]] start end
    list [near $start [expr {0.1 - 0.1 * [rc $tau 236e-9]}] 1e-12] \
        [near $end [expr {$start + 0.4 * [rc $tau [expr {10.8 * $tau}]]}] 1e-12]
} -result {1 1}

# zeta 0.5 at 10 MHz: 60 ns ends near the first overshoot (16.14608 %),
# 115 ns near the first undershoot (2.65682 %)
set zeta 0.5
set omega [expr {2.0 * acos(-1.0) * 10e6}]

proc ringing_pair {dir length} {
    set response [list second_order $::zeta $::omega]
    settle_file [file join $dir settle_short.txt] [list [list 100e-9 [expr {100e-9 + $length}] 0.4 $response]] 600e-9
    settle_file [file join $dir settle_long.txt] [list [list 100e-9 2100e-9 0.4 $response]] 2200e-9
}

test settle-4 {overshooting step reads as a positive error} -body {
    set dir [scratch_dir settle4]
    ringing_pair $dir 60e-9
    set short [wrdata::read [file join $dir settle_short.txt] 3]
    set long [wrdata::read [file join $dir settle_long.txt] 3]
    set end [lindex [settling::packet $short] 1]
    set final [lindex [settling::packet $long] 1]
    list [expr {$end > $final}] [near [settling::error_pct $short $long] 16.14608 1e-4]
} -result {1 1}

test settle-5 {undershooting step} -body {
    set dir [scratch_dir settle5]
    ringing_pair $dir 115e-9
    set short [wrdata::read [file join $dir settle_short.txt] 3]
    set long [wrdata::read [file join $dir settle_long.txt] 3]
    set end [lindex [settling::packet $short] 1]
    set final [lindex [settling::packet $long] 1]
    list [expr {$end < $final}] [near [settling::error_pct $short $long] 2.65682 1e-4]
} -result {1 1}

test settle-6 {file ending inside a p2 pulse fails} -body {
    set dir [scratch_dir settle6]
    settle_file [file join $dir settle_short.txt] [list [list 100e-9 300e-9 0.4 [list rc $tau]]] 600e-9
    set columns [wrdata::read [file join $dir settle_short.txt] 3]
    lassign $columns times p2 v1
    set cut [expr {[lsearch -real -bisect $times 200e-9] + 1}]
    settling::packet [list [lrange $times 0 $cut] [lrange $p2 0 $cut] [lrange $v1 0 $cut]]
} -returnCodes error -result {no complete p2 pulse}

test settle-7 {no step fails} -body {
    set dir [scratch_dir settle7]
    settle_file [file join $dir settle_short.txt] [list [list 100e-9 300e-9 0.0 [list rc $tau]]] 600e-9
    set columns [wrdata::read [file join $dir settle_short.txt] 3]
    settling::error_pct $columns $columns
} -returnCodes error -result {the packet has no step}

test post-9 {settle kind prints the rc error} -body {
    set dir [scratch_dir post9]
    rc_pair $dir 0.4
    lassign [post_run settle $dir {SIGNOFF_VDD 1.2}] status output
    list $status [near [figure $output settling_error_pct] $rc_known [expr {1e-4 * $rc_known}]]
} -result {0 1}

test post-10 {settle kind without its long run fails} -body {
    set dir [scratch_dir post10]
    rc_pair $dir 0.4
    file delete [file join $dir settle_long.txt]
    lindex [post_run settle $dir {SIGNOFF_VDD 1.2}] 0
} -result 1

test post-11 {garbled short settle file fails} -body {
    set dir [scratch_dir post11]
    rc_pair $dir 0.4
    file rename [file join $dir settle_short.txt] [file join $dir whole.txt]
    set channel [open [file join $dir whole.txt] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $dir settle_short.txt] w]
    puts -nonewline $channel [string map {"e-07 " "e-07x "} $text]
    close $channel
    lindex [post_run settle $dir {SIGNOFF_VDD 1.2}] 0
} -result 1

# offset

test offset-1 {positive drift, y starting high} -body {
    set columns [wrdata::read [offset_file [file join [scratch_dir offset1] offset.txt] 41 2e-5 0.2 1] 3]
    lassign [settling::offset $columns [expr {1.0 / 3.0}]] offset drift
    list [near $offset 0.06 1e-9] [near $drift 20.0 1e-6]
} -result {1 1}

test offset-2 {negative drift, y starting low} -body {
    set columns [wrdata::read [offset_file [file join [scratch_dir offset2] offset.txt] 40 -2e-5 0.2 -1] 3]
    lassign [settling::offset $columns [expr {1.0 / 3.0}]] offset drift
    list [near $offset -0.06 1e-9] [near $drift -20.0 1e-6]
} -result {1 1}

test offset-3 {positive drift, y starting low} -body {
    set columns [wrdata::read [offset_file [file join [scratch_dir offset3] offset.txt] 33 5e-5 0.2 -1] 3]
    near [lindex [settling::offset $columns [expr {1.0 / 3.0}]] 0] 0.15 1e-9
} -result 1

test offset-4 {7 clocks fail} -body {
    set columns [wrdata::read [offset_file [file join [scratch_dir offset4] offset.txt] 7 2e-5 0.2 1] 3]
    settling::offset $columns [expr {1.0 / 3.0}]
} -returnCodes error -result {7 clocks, 8 needed}

test offset-5 {8 clocks, the bench's record, negative drift with y starting low} -body {
    set columns [wrdata::read [offset_file [file join [scratch_dir offset5] offset.txt] 8 -4e-5 0.2 -1] 3]
    lassign [settling::offset $columns [expr {1.0 / 3.0}]] offset drift
    list [near $offset -0.12 1e-9] [near $drift -40.0 1e-6]
} -result {1 1}

test post-12 {offset kind with a1 from the run settings} -body {
    set dir [scratch_dir post12]
    offset_file [file join $dir offset.txt] 64 -3e-5 0.2 1
    lassign [post_run offset $dir {SIGNOFF_VDD 1.2 SIGNOFF_A1 0.25}] status output
    list $status [near [figure $output offset_mv] -0.12 1e-8] [near [figure $output drift_uv_per_clock] -30.0 1e-5]
} -result {0 1 1}

test post-13 {offset kind defaults a1 to 1/3} -body {
    set dir [scratch_dir post13]
    offset_file [file join $dir offset.txt] 64 3e-5 0.2 1
    lassign [post_run offset $dir {SIGNOFF_VDD 1.2}] status output
    list $status [near [figure $output offset_mv] 0.09 1e-8]
} -result {0 1}

test post-14 {missing offset file fails} -body {
    lindex [post_run offset [scratch_dir post14] {SIGNOFF_VDD 1.2}] 0
} -result 1

# spectrum

proc tones {n parts {dc 0.0}} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set i 0} {$i < $n} {incr i} {
        set value $dc
        foreach {bin amplitude} $parts {
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $bin * $i / $n + 0.3)}]
        }
        lappend samples $value
    }
    return $samples
}

test spectrum-1 {fft of a cosine puts n/2 in its two bins} -body {
    set pi [expr {acos(-1.0)}]
    set real {}
    for {set i 0} {$i < 64} {incr i} {
        lappend real [expr {cos(2.0 * $pi * 5 * $i / 64)}]
    }
    lassign [spectrum::fft $real [lrepeat 64 0.0]] re im
    list [near [lindex $re 5] 32.0 1e-9] [near [lindex $re 59] 32.0 1e-9] \
        [near [lindex $re 6] 0.0 1e-9] [near [lindex $im 5] 0.0 1e-9]
} -result {1 1 1 1}

test spectrum-2 {fft matches a direct dft} -body {
    set pi [expr {acos(-1.0)}]
    set data {0.3 -1.2 2.5 0.7 -0.4 1.1 -2.2 0.9 1.6 -0.8 0.05 -1.7 0.6 2.1 -0.3 0.2}
    lassign [spectrum::fft $data [lrepeat 16 0.0]] re im
    set worst 0.0
    for {set k 0} {$k < 16} {incr k} {
        set sr 0.0
        set si 0.0
        for {set i 0} {$i < 16} {incr i} {
            set sr [expr {$sr + [lindex $data $i] * cos(2.0 * $pi * $k * $i / 16)}]
            set si [expr {$si - [lindex $data $i] * sin(2.0 * $pi * $k * $i / 16)}]
        }
        set worst [expr {max($worst, abs($sr - [lindex $re $k]), abs($si - [lindex $im $k]))}]
    }
    expr {$worst < 1e-12}
} -result 1

test spectrum-3 {tone with a tone 40 dB down in band} -body {
    near [spectrum::sndr_db [tones 1024 {21 1.0 60 0.01}] 1.0 0.1 [expr {21.0 / 1024}]] 40.0 0.01
} -result 1

test spectrum-4 {dc and out-of-band tone do not count} -body {
    near [spectrum::sndr_db [tones 1024 {21 1.0 60 0.01 300 0.5} 0.3] 1.0 0.1 [expr {21.0 / 1024}]] 40.0 0.01
} -result 1

test spectrum-5 {largest tone found in either order} -body {
    list [near [spectrum::sndr_db [tones 1024 {21 1.0 60 0.02}] 1.0 0.1] 33.98 0.01] \
        [near [spectrum::sndr_db [tones 1024 {21 0.02 60 1.0}] 1.0 0.1] 33.98 0.01]
} -result {1 1}

test spectrum-6 {blackman window gives the same ratio} -body {
    near [spectrum::sndr_db [tones 1024 {21 1.0 60 0.01}] 1.0 0.1 [expr {21.0 / 1024}] blackman] 40.0 0.01
} -result 1

test spectrum-7 {length not a power of two fails} -body {
    spectrum::sndr_db [tones 1000 {21 1.0 60 0.01}] 1.0 0.1
} -returnCodes error -result {1000 samples is not a power of two}

test spectrum-8 {command line on a bitstream-like file} -body {
    set path [file join [scratch_dir spectrum8] samples.txt]
    set channel [open $path w]
    foreach value [tones 1024 {21 1.0 60 0.01}] {
        puts $channel [format %.12g $value]
    }
    close $channel
    set output [exec [info nameofexecutable] [file join $root measure spectrum.tcl] $path --fs 1.0 --band 0.1]
    near [figure $output sndr_db] 40.0 0.01
} -result 1

test spectrum-9 {command line with a garbled, a cut or a missing file fails} -body {
    set dir [scratch_dir spectrum9]
    set channel [open [file join $dir bad.txt] w]
    puts $channel "1.0\n-1.0\nx\n1.0"
    close $channel
    set channel [open [file join $dir cut.txt] w]
    puts -nonewline $channel "1.0\n-1.0\n1."
    close $channel
    set codes {}
    foreach name {bad.txt cut.txt none.txt} {
        lappend codes [catch {exec [info nameofexecutable] [file join $root measure spectrum.tcl] \
            [file join $dir $name] --fs 1.0 --band 0.1 2>@1}]
    }
    return $codes
} -result {1 1 1}

test spectrum-10 {band powers as mean squares: a unit sine gives 0.5} -body {
    lassign [spectrum::band_powers [tones 1024 {21 1.0 60 0.01}] 1.0 0.1 [expr {21.0 / 1024}]] signal rest
    list [near $signal 0.5 0.005] [near $rest 5e-5 0.5e-6]
} -result {1 1}

test spectrum-11 {band powers do not depend on the window} -body {
    lassign [spectrum::band_powers [tones 1024 {21 0.5 60 0.02}] 1.0 0.1 [expr {21.0 / 1024}] blackman] signal rest
    list [near $signal 0.125 0.00125] [near $rest 2e-4 2e-6]
} -result {1 1}

test spectrum-12 {silent record has no band power} -body {
    spectrum::band_powers [lrepeat 1024 0.0] 1.0 0.1 [expr {21.0 / 1024}]
} -result {0.0 0.0}

if {![info exists ::tests_from_runner]} {
    cleanupTests
    file delete -force $scratch
}
