set measure [file join [file dirname [file dirname [file normalize [info script]]]] measure]
source [file join $measure model.tcl]
source [file join $measure gnuplot.tcl]

# parameters that model_sndr saved in its run folder
proc saved_parameters {folder} {
    set path [file join $folder parameters.txt]
    if {![file isfile $path]} {
        error "no $path: run model_sndr there first"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set parameters {}
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "$path: not a parameter line: $line"
        }
        dict set parameters {*}$line
    }
    return $parameters
}

# spectrum file and SNDR that model_sndr left in a run folder
proc spectrum_run {folder} {
    set data [file join $folder spectrum.txt]
    if {![file isfile $data]} {
        error "no $data"
    }
    set log [file join $folder command.log]
    if {![file isfile $log]} {
        error "no $log"
    }
    set sndr ""
    set channel [open $log r]
    regexp -line {^sndr_db = (\S+)} [read $channel] -> sndr
    close $channel
    if {![string is double -strict $sndr]} {
        error "$log holds no sndr_db"
    }
    list $data $sndr
}

# output spectrum of each run folder, one picture each
proc spectra {output folders} {
    foreach folder $folders {
        set corner [file tail $folder]
        lassign [spectrum_run $folder] data sndr
        set png [file join $output model_spectrum_$corner.png]
        gnuplot [string map [list @DATA@ $data @PNG@ $png @CORNER@ $corner @SNDR@ [format %.1f $sndr]] {
            set terminal pngcairo size 640,400 font ",10" noenhanced
            set output "@PNG@"
            set logscale x
            set xrange [30:1.024e6]
            set yrange [-160:0]
            set xlabel "frequency (Hz)"
            set ylabel "power (dBFS, 31.25 Hz Blackman-Harris bins)"
            set grid
            set arrow from 8e3, graph 0 to 8e3, graph 1 nohead dashtype 2
            set title "model at @CORNER@, -6 dBFS 2 kHz tone, 65536 clocks, SNDR @SNDR@ dB"
            plot "@DATA@" using 1:2 with lines notitle
        }]
        puts "wrote $png"
    }
}

# SNDR against input level from each corner's saved parameters
proc sweep {output folders} {
    set levels {-100 -90 -80 -70 -60 -50 -40 -30 -20 -15 -12 -10 -8 -7 -6 -5 -4 -3.5 -3 -2.5 -2 -1.5 -1 -0.5 0}
    set clocks 65536
    set curves {}
    foreach folder $folders {
        set corner [file tail $folder]
        set parameters [saved_parameters $folder]
        set work [file join $model::root build model_sweep]
        file mkdir $work
        set data [file join $work model_sweep_$corner.txt]
        set channel [open $data w]
        set points {}
        foreach level $levels {
            set amplitude [expr {0.6 * 10.0 ** ($level / 20.0)}]
            set tone [dict create VREF 0.6 AMPLITUDE $amplitude CYCLES 64 CLOCKS $clocks STARTUP 256]
            set record [model::simulate [file join $work $corner] $parameters $tone]
            set columns [model::read_record $record $clocks]
            set sndr [spectrum::sndr_db [dict get $columns bits] $model::rate $model::band 2000.0]
            puts $channel "$level $sndr"
            flush $channel
            lappend points $level $sndr
        }
        close $channel

        # peak, and the overload level 6 dB below it on the high side
        set peak -1e9
        foreach {level sndr} $points {
            if {$sndr > $peak} {
                set peak $sndr
                set peak_level $level
            }
        }
        set overload ""
        set previous ""
        foreach {level sndr} $points {
            if {$level > $peak_level && $sndr < $peak - 6.0} {
                lassign $previous low low_sndr
                set overload [expr {$low + ($level - $low) * ($low_sndr - $peak + 6.0) / ($low_sndr - $sndr)}]
                break
            }
            set previous [list $level $sndr]
        }
        set at6 [dict get $points -6]
        puts [format "%s: peak %.1f dB at %s dBFS, overload %s, %.1f dB at -6 dBFS" $corner $peak $peak_level \
            [expr {$overload eq "" ? "above 0 dBFS" : [format "%.2f dBFS" $overload]}] $at6]
        lappend curves $data $corner
    }

    set png [file join $output model_sndr_level.png]
    set plots {}
    foreach {data corner} $curves {
        lappend plots "\"$data\" using 1:2 with linespoints title \"$corner\""
    }
    gnuplot [string map [list @PNG@ $png @PLOTS@ [join $plots ", "]] {
        set terminal pngcairo size 640,400 font ",10" noenhanced
        set output "@PNG@"
        set xrange [-100:0]
        set yrange [-20:90]
        set xlabel "input level (dBFS)"
        set ylabel "SNDR (dB)"
        set grid
        set key left top
        set title "model: SNDR against input level, 2 kHz tone, 65536 clocks"
        plot @PLOTS@
    }]
    puts "wrote $png"
}

# the picture step of make sim: the SNDR and the spectrum file are the
# results, so a machine without gnuplot gets them named and no picture
proc sim {output folders} {
    if {[auto_execok gnuplot] ne ""} {
        spectra $output $folders
        return
    }
    foreach folder $folders {
        lassign [spectrum_run $folder] data sndr
        puts "no picture: gnuplot is not installed (Debian package gnuplot-nox)"
        puts "SNDR [format %.2f $sndr] dB at [file tail $folder], spectrum in $data"
    }
}

proc main {arguments} {
    lassign $arguments kind output
    set folders [lrange $arguments 2 end]
    if {$kind ni {spectra sweep sim} || $output eq "" || [llength $folders] == 0} {
        error "usage: plots.tcl spectra|sweep|sim OUTPUT_FOLDER RUN_FOLDER..."
    }
    file mkdir $output
    $kind $output $folders
}

if {[catch {main $argv} message]} {
    puts stderr "plots: $message"
    exit 1
}
