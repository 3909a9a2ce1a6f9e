set measure [file dirname [file normalize [info script]]]
source [file join $measure settling.tcl]
source [file join $measure gnuplot.tcl]

proc commit {} {
    set root [file dirname $::measure]
    set hash [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain --untracked-files=no -- . :!doc/*.png] ne ""} {
        append hash " with local changes"
    }
    return $hash
}

proc run_file {folder name} {
    set path [file join $folder $name]
    if {![file isfile $path]} {
        error "no $path: run the bench there first"
    }
    return $path
}

# Gain in dB and phase in degrees from ota1_ac's complex response, the
# phase unwrapped from the lowest frequency.
proc open_loop {columns} {
    lassign $columns frequencies reals imaginaries
    set rows {}
    set previous ""
    set turns 0.0
    foreach frequency $frequencies real $reals imaginary $imaginaries {
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude == 0} {
            error "zero gain at $frequency Hz"
        }
        set phase [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]
        if {$previous ne ""} {
            set turns [expr {$turns + 360.0 * round(($previous - $phase) / 360.0)}]
        }
        set previous $phase
        lappend rows [list $frequency [expr {20.0 * log10($magnitude)}] [expr {$phase + $turns}]]
    }
    return $rows
}

# Error of v1 during the packet's phi2 against the long phase, in percent
# of the step, against the time since p2 rose. The long phase is read at the
# same time before its own p2 fall, because v1 moves by about 0.02 % of the
# step while p2 falls, in both runs alike; at the fall the error is the
# bench's settling figure.
proc settling_error {short long} {
    lassign $short times p2 v1
    lassign $long long_times long_p2 long_v1
    lassign [settling::last_pulse $times $p2] rise fall
    set long_fall [lindex [settling::last_pulse $long_times $long_p2] 1]
    lassign [settling::packet $short] start
    set final [lindex [settling::packet $long] 1]
    set step [expr {$final - $start}]
    if {$step == 0} {
        error "the packet has no step"
    }
    set shift [expr {[lindex $long_fall 0] - [lindex $fall 0]}]
    if {$shift <= 0} {
        error "the long phase ends before the short one"
    }
    set rows {}
    set index 1
    set last [expr {[llength $long_times] - 1}]
    foreach time [lrange $times [lindex $rise 1] [expr {[lindex $fall 1] - 1}]] \
            value [lrange $v1 [lindex $rise 1] [expr {[lindex $fall 1] - 1}]] {
        set long_time [expr {$time + $shift}]
        while {$index < $last && [lindex $long_times $index] < $long_time} {
            incr index
        }
        set reference [wrdata::at $long_times $long_v1 $index $long_time]
        lappend rows [list [expr {($time - [lindex $rise 0]) * 1e9}] [expr {100.0 * ($value - $reference) / $step}]]
    }
    lappend rows [list [expr {([lindex $fall 0] - [lindex $rise 0]) * 1e9}] \
        [expr {100.0 * ([lindex [settling::packet $short] 1] - $final) / $step}]]
    return $rows
}

# ota2_block_cm's output common mode against its final value, in percent of
# the largest excursion, against the time since the kick
proc cm_step {columns kick} {
    lassign $columns times offsets
    set peak 0.0
    foreach offset $offsets {
        set peak [expr {max($peak, abs($offset))}]
    }
    if {$peak == 0} {
        error "the common mode never moves"
    }
    set rows {}
    foreach time $times offset $offsets {
        if {$time < $kick} continue
        lappend rows [list [expr {($time - $kick) * 1e9}] [expr {100.0 * $offset / $peak}]]
    }
    if {[llength $rows] == 0} {
        error "the run ends before the kick"
    }
    return $rows
}

proc write_rows {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

proc open_loop_plot {output folders} {
    set plots {}
    set type 0
    foreach folder $folders {
        set corner [file tail $folder]
        incr type
        set rows [open_loop [wrdata::read [run_file $folder ota1_open_loop.txt] 3]]
        set data [file join $folder ota1_open_loop_db_deg.txt]
        write_rows $data $rows
        lappend plots "\"$data\" using 1:2 axes x1y1 with lines linetype $type title \"$corner\"" \
            "\"$data\" using 1:3 axes x1y2 with lines linetype $type dashtype 2 notitle"
    }
    set png [file join $output ota1_open_loop.png]
    gnuplot [string map [list @PNG@ $png @PLOTS@ [join $plots ", "] @COMMIT@ [commit]] {
        set terminal pngcairo size 800,500 font ",10" noenhanced
        set output "@PNG@"
        set logscale x
        set xrange [1:1e9]
        set format x "%.0e"
        set xlabel "frequency (Hz)"
        set ylabel "differential gain (dB)"
        set y2label "phase (deg)"
        set ytics nomirror
        set y2tics
        set yrange [-60:100]
        set y2range [-360:0]
        set grid
        set key left bottom
        set title "ota1 open-loop differential gain (solid) and phase (dashed), integration-phase load\nota1 and sc1 extracted, bias schematic, commit @COMMIT@"
        plot @PLOTS@
    }]
    puts "wrote $png from the runs of commit [commit]"
}

proc settling_plot {output folders} {
    set plots {}
    set type 0
    foreach folder $folders {
        set corner [file tail $folder]
        incr type
        set short [wrdata::read [run_file $folder settle_short.txt] 3]
        set long [wrdata::read [run_file $folder settle_long.txt] 3]
        set rows [settling_error $short $long]
        lassign [lindex $rows end] end
        set error [settling::error_pct $short $long]
        set data [file join $folder settling_error.txt]
        write_rows $data $rows
        lappend plots [format {"%s" using 1:(abs($2)) with lines linetype %d title "%s, %.2g %% at the end of phi2 (%.1f ns)"} \
            $data $type $corner $error $end]
    }
    set png [file join $output integ1_settling.png]
    gnuplot [string map [list @PNG@ $png @PLOTS@ [join $plots ", "] @COMMIT@ [commit]] {
        set terminal pngcairo size 800,500 font ",10" noenhanced
        set output "@PNG@"
        set logscale y
        set format y "%g"
        set yrange [1e-6:100]
        set xlabel "time since p2 rose (ns)"
        set ylabel "v1 error against the long phase (% of the step)"
        set label "long phase read at the same time before p2 falls" at graph 0.02, graph 0.05
        set grid
        set key right top
        set arrow from graph 0, first 0.02 to graph 1, first 0.02 nohead linecolor "red" dashtype 2
        set label "0.02 % limit" at graph 0.01, first 0.028 textcolor "red"
        set title "integ1 settling of v1 in phi2 for the full-scale packet\nota1 and sc1 extracted, other blocks schematic, commit @COMMIT@"
        plot @PLOTS@
    }]
    puts "wrote $png from the runs of commit [commit]"
}

proc cm_step_plot {output folders} {
    set plots {}
    set type 0
    foreach folder $folders {
        set corner [file tail $folder]
        incr type
        set rows [cm_step [wrdata::read [run_file $folder cm_step.txt] 2] 100e-9]
        set data [file join $folder cm_step_pct.txt]
        write_rows $data $rows
        lappend plots [format {"%s" using 1:2 with lines linetype %d title "%s"} $data $type $corner]
    }
    set png [file join $output ota2_cm_step.png]
    gnuplot [string map [list @PNG@ $png @PLOTS@ [join $plots ", "] @COMMIT@ [commit]] {
        set terminal pngcairo size 800,500 font ",10" noenhanced
        set output "@PNG@"
        set xrange [0:1500]
        set yrange [-6:3]
        set xlabel "time since the kick (ns)"
        set ylabel "output common mode against its final value (% of the kick)"
        set grid
        set key right bottom
        set arrow from graph 0, first 1 to graph 1, first 1 nohead linecolor "red" dashtype 2
        set arrow from graph 0, first -1 to graph 1, first -1 nohead linecolor "red" dashtype 2
        set arrow from 488.28, graph 0 to 488.28, graph 1 nohead linecolor "red" dashtype 2
        set label "1 %" at graph 0.01, first 1.3 textcolor "red"
        set label "one clock" at 495, graph 0.95 textcolor "red"
        set title "ota2 output common mode after a 0.2 V kick through 100 fF at both outputs\nota2 extracted, ideal bias, integration-phase load, commit @COMMIT@"
        plot @PLOTS@
    }]
    puts "wrote $png from the runs of commit [commit]"
}

proc main {arguments} {
    lassign $arguments kind output
    set folders [lrange $arguments 2 end]
    if {$kind ni {open_loop settling cm_step} || $output eq "" || [llength $folders] == 0} {
        error "usage: plots.tcl open_loop|settling|cm_step OUTPUT_FOLDER RUN_FOLDER..."
    }
    file mkdir $output
    ${kind}_plot $output $folders
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
