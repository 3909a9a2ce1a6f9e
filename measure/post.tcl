set here [file dirname [info script]]
source [file join $here bitstream.tcl]
source [file join $here settling.tcl]
source [file join $here step.tcl]

proc setting {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        set value $::env($name)
    } elseif {$default ne ""} {
        set value $default
    } else {
        error "$name is not set"
    }
    if {![string is double -strict $value]} {
        error "$name is not a number: $value"
    }
    return $value
}

proc run_file {name} {
    file join [setting_text SIGNOFF_DIR] $name
}

proc setting_text {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc figure {name value} {
    puts [format "%s = %.9g" $name $value]
}

# Exponential fits of a step's error, whole window and lower decade. A
# response that the fits cannot describe (ringing through zero, no decay)
# prints a note and no figures, so that the stability figures of the same
# run are still judged and the model's benches fail on the missing figures.
proc fit_figures {prefix run} {
    if {[catch {step::fits $run 1e-2 1e-4} fits]} {
        puts "note: no ${prefix} figures: $fits"
        return
    }
    figure ${prefix}_tau_ns [expr {[dict get $fits tau] * 1e9}]
    figure ${prefix}_intercept [dict get $fits intercept]
    figure ${prefix}_fit_residual [dict get $fits residual]
    lassign [dict get $fits late] tau intercept residual
    figure ${prefix}_late_tau_ns [expr {$tau * 1e9}]
    figure ${prefix}_late_intercept $intercept
    figure ${prefix}_late_fit_residual $residual
}

proc main {arguments} {
    if {[llength $arguments] < 1} {
        error "usage: post.tcl positive|negative|top|level|settle|offset|loop|spectrum points tone"
    }
    switch -- [lindex $arguments 0] {
        positive {
            set vdd [setting SIGNOFF_VDD]
            figure mean_pos_half [bitstream::file_mean [run_file bits_pos.txt] $vdd]
        }
        negative {
            set vdd [setting SIGNOFF_VDD]
            figure mean_neg_half [bitstream::file_mean [run_file bits_neg.txt] $vdd]
        }
        top {
            set vdd [setting SIGNOFF_VDD]
            set samples [bitstream::samples [wrdata::read [run_file bits_top.txt] 4] $vdd]
            figure top_mean [bitstream::mean $samples 8 24]
        }
        level {
            set vdd [setting SIGNOFF_VDD]
            set level [setting SIGNOFF_LEVEL]
            set mean [bitstream::file_mean [run_file bits_level.txt] $vdd]
            figure transfer_error [expr {abs($mean - $level)}]
            figure bitstream_mean $mean
        }
        settle {
            set short [wrdata::read [run_file settle_short.txt] 3]
            set long [wrdata::read [run_file settle_long.txt] 3]
            figure settling_error_pct [settling::error_pct $short $long]
        }
        offset {
            set a1 [setting SIGNOFF_A1 [expr {1.0 / 3.0}]]
            lassign [settling::offset [wrdata::read [run_file offset.txt] 3] $a1] offset drift
            figure offset_mv $offset
            figure drift_uv_per_clock $drift
        }
        loop {
            set small [step::figures [wrdata::read [run_file step_small.txt] 3]]
            set large [step::figures [wrdata::read [run_file step_large.txt] 3]]
            fit_figures decay $small
            if {[catch {step::motion $large} motion]} {
                puts "note: no slew, kick or overshoot from the full-scale step: $motion"
            } else {
                figure slew_v_per_us [expr {[dict get $motion slew] / 1e6}]
                figure kick_share [dict get $motion kick_share]
                figure overshoot_share [dict get $motion overshoot]
                figure overshoot_ns [expr {[dict get $motion overshoot_time] * 1e9}]
            }
            fit_figures slewed $large
        }
        spectrum {
            set vdd [setting SIGNOFF_VDD]
            lassign $arguments kind length tone
            if {![string is integer -strict $length] || ![string is double -strict $tone]} {
                error "spectrum needs a record length and a tone frequency"
            }
            set samples [bitstream::samples [wrdata::read [run_file bits_spectrum.txt] 4] $vdd]
            if {[llength $samples] < 32 + $length} {
                error "[llength $samples] samples after reset, [expr {32 + $length}] needed"
            }
            set record [lrange $samples 32 [expr {32 + $length - 1}]]
            figure sndr_db [spectrum::sndr_db $record 2.048e6 8e3 $tone]
        }
        default {
            error "unknown kind [lindex $arguments 0]"
        }
    }
}

if {[catch {main $argv} message]} {
    puts stderr "post: $message"
    exit 1
}
